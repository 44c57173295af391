DEVRA dacref loop gains: the QC-MF loop (phase margin) and the PTAT core loop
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
* dacref with QC's bases on port eb and MP1's gate on gb, made by blocks.mk (and by benches/dacref.py under signoff)
.include dacref_lg.spice
* --- end of setup ---
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vc4 code4 0 {vdd}
Vc0 c0 0 0
Vout iout 0 1.0
XD vddh vdd 0 code4 c0 c0 c0 c0 c0 iout vg dac5
XL vddh vg 0 e eb g gb dacref_lg
* 0 V joins: the operating point is dacref's own; AC injects at the low-impedance
* side (e, g) into the high-impedance one (QC's bases, MP1's gate)
Vinj eb e DC 0 AC 1
Vinj2 gb g DC 0 AC 0
* starting guesses for the operating point, the Vbe nodes (QA's and QC's)
* only: with R1 23.2 um and R2 31.3 um (R29) gmin, source stepping and the
* transient op all failed at ss_hot without them (run DR1); with guesses for
* the mirror's gate and c as well, ss_cold fell to the transient op, whose
* small signal gave another t0_db (48 against 64 dB). With these two every
* corner converges directly (run DR3); startup_err_pct still checks the state
.nodeset v(xl.a)=0.7 v(e)=0.7

.control
set num_threads=1
op
* the live current that dacref_su.sp's start-up must reach
let i_live_ma = 1e3 * i(vout)
print i_live_ma
ac dec 40 1k 10g
let t1 = -v(e) / v(eb)
let mag = abs(t1)
let ph = 180 / pi * cph(t1)
let fc = -1
meas ac fc when mag=1 fall=1
meas ac phc find ph at=$&fc
meas ac t0 find mag at=1k
let pm_deg = 180 + phc
let fc_mhz = fc / 1e6
let t0_db = 20 * log10(t0)
print pm_deg fc_mhz t0_db
alter @vinj[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 40 1k 10g
let t2 = v(g) / v(gb)
* below 1 the positive PTAT loop cannot oscillate
let ptat_lg_max = vecmax(abs(t2))
print ptat_lg_max
.endc
.end
