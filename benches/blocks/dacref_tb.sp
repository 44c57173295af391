DEVRA dacref block bench: the reference alone and with dac5 at code 16; rail and step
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

* the rail of both instances: each value read over the last 0.5 us of its hold
Vddh vddh 0 PWL(0 0 1u {vddh} 3u {vddh} 3.1u 3.0 5u 3.0 5.1u 3.6 7u 3.6 7.1u {vddh} 10u {vddh})

* A: the reference alone
* iref into dac5's vg at tt
Vva va 0 2.15
XA vddh va 0 dacref

* B: with dac5
Vib vddh vddhb 0
Voutb ioutb 0 1.0
Vmb vgb vgbi 0
XDB vddh vdd 0 code4 c0 c0 c0 c0 c0 ioutb vgb dac5
XB vddhb vgbi 0 dacref
* a 2 uA current step into XB's node e at 8 us (the QC-MF loop's closed-loop step)
Istep 0 xb.e PWL(0 0 8u 0 8.01u 2u)

.control
set num_threads=1
save i(vva) i(vmb) i(voutb) i(vib) v(vgb)
* from zero: with VDDH up, a new analysis failed gmin and source stepping at some corners
tran 5n 10u uic
meas tran ia0 avg i(vva) from=2.5u to=3u
meas tran ib0 avg i(voutb) from=2.5u to=3u
meas tran ir0x avg i(vmb) from=2.5u to=3u
meas tran ic0 avg i(vib) from=2.5u to=3u
meas tran vg0 avg v(vgb) from=2.5u to=3u
meas tran ia30 avg i(vva) from=4.5u to=5u
meas tran ib30 avg i(voutb) from=4.5u to=5u
meas tran ia36 avg i(vva) from=6.5u to=7u
meas tran ib36 avg i(voutb) from=6.5u to=7u
let iref_ua = -1e6 * ia0
let iref_dac_ua = 1e6 * ir0x
let i_dac16_ma = 1e3 * ib0
let vg_v = vg0
let i_core_ua = 1e6 * ic0
let rail_pct = 100 * abs((ib36 - ib30) / ib0)
let iref_rail_pct = 100 * abs((ia36 - ia30) / ia0)
print iref_ua iref_dac_ua i_dac16_ma vg_v i_core_ua rail_pct iref_rail_pct
meas tran ir0 avg i(vmb) from=7.5u to=7.99u
meas tran ir1 avg i(vmb) from=9.5u to=10u
meas tran irpk max i(vmb) from=8u to=10u
meas tran irmn min i(vmb) from=8u to=10u
let dstep = ir1 - ir0
let over = irpk - ir1
if dstep < 0
  let over = ir1 - irmn
end
let overshoot_pct = 100 * over / abs(dstep)
print overshoot_pct
.endc
.end
