DEVRA dacref block bench: the reference alone and with dac5 at code 16; rail, step, start-up
* Run by `make dacref-corners` (a copy with the corner written in, in build/blocks/)
* or by benches/dacref.py under signoff, which drops the setup block below and
* puts signoff's header and cells in its place.
* Instances:
*   XA   dacref alone, iref into a fixed 2.15 V (dac5's vg at tt, 3.3 V), own rail
*   XB   dacref + dac5 at code 16, iout into the replica's 1.0 V, rail vddh (swept 3.0..3.6 V)
*   XC   the same pair with its own rail ramped 0 -> {vddh} in 1 us (0.5 .. 1.5 us)
* Prints: iref_ua (XA at {vddh}), iref_dac_ua and i_dac16_ma (XB at {vddh}),
* vg_v (dac5's gate reference node), i_core_ua (XB's dacref current from vddh),
* rail_pct = |I_dac(3.6 V) - I_dac(3.0 V)| / I_dac(3.3 V) in % (code 16, XB),
* iref_rail_pct (the same for XA's iref alone),
* startup_us (after the ramp's end, until XC's DAC current stays within 1 % of
* its final value, read 5.0 .. 5.9 us), startup_err_pct (XC's final DAC current against XB's
* operating point at {vddh}), overshoot_pct (XB's iref after a 2 uA step of
* current into dacref's node e at 6 us: peak excess over the final change, in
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
* a 2 uA current step into XB's node e at 6 us (the QC-MF loop's closed-loop step)
Istep 0 xb.e PWL(0 0 6u 0 6.01u 2u)

* C: start-up, rail 0 -> {vddh} from 0.5 to 1.5 us
Vddr vddr 0 PWL(0 0 0.5u 0 1.5u {vddh})
Voutc ioutc 0 1.0
XDC vddr vdd 0 code4 c0 c0 c0 c0 c0 ioutc vgc dac5
XC vddr vgc 0 dacref

.control
set num_threads=1
op
let iref_ua = -1e6 * i(vva)
let iref_dac_ua = 1e6 * i(vmb)
let i_dac16_ma = 1e3 * i(voutb)
let vg_v = v(vgb)
let i_core_ua = 1e6 * i(vib)
print iref_ua iref_dac_ua i_dac16_ma vg_v i_core_ua
set idac = "$&i_dac16_ma"
* rail: vddh (XB) and vddha (XA) swept together 3.0 .. 3.6 V
dc vddh 3.0 3.6 0.3
let ib = i(voutb)
let rail_pct = 100 * abs((ib[2] - ib[0]) / ib[1])
print rail_pct
dc vddha 3.0 3.6 0.3
let ia = i(vva)
let iref_rail_pct = 100 * abs((ia[2] - ia[0]) / ia[1])
print iref_rail_pct
* start-up and step
save i(voutc) i(vmb) v(vddr)
tran 5n 8u
let istart = -1
let iend = -1
meas tran ifin avg i(voutc) from=5u to=5.9u
let dev = abs(i(voutc) - ifin) - 0.01 * ifin
let tlast = -1
meas tran tlast when dev=0 cross=last
let startup_us = 1e6 * (tlast - 1.5u)
if startup_us < 0
  let startup_us = 0
end
let startup_err_pct = 100 * abs(ifin - $idac / 1e3) / ($idac / 1e3)
meas tran ir0 avg i(vmb) from=5.5u to=5.99u
meas tran ir1 avg i(vmb) from=7.5u to=8u
meas tran irpk max i(vmb) from=6u to=8u
meas tran irmn min i(vmb) from=6u to=8u
let dstep = ir1 - ir0
let over = irpk - ir1
if dstep < 0
  let over = ir1 - irmn
end
let overshoot_pct = 100 * over / abs(dstep)
print startup_us startup_err_pct overshoot_pct
.endc
.end
