DEVRA dacref block bench: the reference alone and with dac5 at code 16; rail and step
* Run by `make dacref-corners` (a copy with the corner written in, in build/blocks/)
* or by benches/dacref.py under signoff, which drops the setup block below and
* puts signoff's header and cells in its place.
* Instances:
*   XA   dacref alone, iref into a fixed 2.15 V (dac5's vg at tt, 3.3 V), own rail
*   XB   dacref + dac5 at code 16, iout into the replica's 1.0 V, rail vddh (swept 3.0..3.6 V)
* (the start-up from VDDH = 0 is benches/blocks/dacref_su.sp: with an unpowered
* third instance here the operating point needed source stepping)
* Prints: iref_ua (XA at {vddh}), iref_dac_ua and i_dac16_ma (XB at {vddh}),
* vg_v (dac5's gate reference node), i_core_ua (XB's dacref current from vddh),
* rail_pct = |I_dac(3.6 V) - I_dac(3.0 V)| / I_dac(3.3 V) in % (code 16, XB),
* iref_rail_pct (the same for XA's iref alone),
* overshoot_pct (XB's iref after a 2 uA step of
* current into dacref's node e at 2 us: peak excess over the final change, in
* % of that change; 0 when it settles without overshoot).
* --- setup (block bench only) ---
.param vdd=1.2 vddh=3.3
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../../build/netlist/lshv.spice
.include ../../build/netlist/dac5.spice
.include ../../build/netlist/dacref.spice
* --- end of setup ---
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
* code 16: code4 high, the rest and half low
Vc4 code4 0 {vdd}
Vc0 c0 0 0

* A: the reference alone
Vddha vddha 0 {vddh}
Vva va 0 2.15
XA vddha va 0 dacref

* B: with dac5
Vddh vddh 0 {vddh}
Vib vddh vddhb 0
Voutb ioutb 0 1.0
Vmb vgb vgbi 0
XDB vddh vdd 0 code4 c0 c0 c0 c0 c0 ioutb vgb dac5
XB vddhb vgbi 0 dacref
* a 2 uA current step into XB's node e at 2 us (the QC-MF loop's closed-loop step)
Istep 0 xb.e PWL(0 0 2u 0 2.01u 2u)


.control
set num_threads=1
op
let iref_ua = -1e6 * i(vva)
let iref_dac_ua = 1e6 * i(vmb)
let i_dac16_ma = 1e3 * i(voutb)
let vg_v = v(vgb)
let i_core_ua = 1e6 * i(vib)
print iref_ua iref_dac_ua i_dac16_ma vg_v i_core_ua
* rail: vddh (XB), then vddha (XA), swept 3.0 .. 3.6 V
dc vddh 3.0 3.6 0.3
let ib = i(voutb)
let rail_pct = 100 * abs((ib[2] - ib[0]) / ib[1])
print rail_pct
dc vddha 3.0 3.6 0.3
let ia = i(vva)
let iref_rail_pct = 100 * abs((ia[2] - ia[0]) / ia[1])
print iref_rail_pct
* step
save i(vmb)
tran 5n 4u
meas tran ir0 avg i(vmb) from=1.5u to=1.99u
meas tran ir1 avg i(vmb) from=3.5u to=4u
meas tran irpk max i(vmb) from=2u to=4u
meas tran irmn min i(vmb) from=2u to=4u
let dstep = ir1 - ir0
let over = irpk - ir1
if dstep < 0
  let over = ir1 - irmn
end
let overshoot_pct = 100 * over / abs(dstep)
print overshoot_pct
.endc
.end
