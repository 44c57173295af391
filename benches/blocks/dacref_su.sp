DEVRA dacref start-up: VDDH from 0 to full in 1 us, dacref with dac5 at code 16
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
Vc4 code4 0 {vdd}
Vc0 c0 0 0
Vddr vddr 0 PWL(0 0 0.5u 0 1.5u {vddh})
Vout iout 0 1.0
XD vddr vdd 0 code4 c0 c0 c0 c0 c0 iout vg dac5
XR vddr vg 0 dacref

.control
set num_threads=1
save i(vout)
* from zero: an unpowered dacref at an operating point needed source stepping, and
* an operating point taken after the transient once came out wrong (design notes)
tran 5n 6u uic
* against dacref_lg.sp's i_live_ma (startup_err_pct, benches/dacref.py)
meas tran ifin avg i(vout) from=5u to=5.9u
let dev = abs(i(vout) - ifin) - 0.01 * ifin
let tlast = -1
meas tran tlast when dev=0 cross=last
let startup_us = 1e6 * (tlast - 1.5u)
if startup_us < 0
  let startup_us = 0
end
let t_on_us = 1e6 * (tlast - 0.5u)
let i_final_ma = 1e3 * ifin
print startup_us t_on_us i_final_ma
.endc
.end
