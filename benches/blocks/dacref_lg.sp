DEVRA dacref loop gains: the QC-MF loop (phase margin) and the PTAT core loop
* The loops are broken in a copy of dacref's netlist, dacref_lg, made from
* build/netlist/dacref.spice by `make dacref-corners` (benches/blocks/blocks.mk)
* or by benches/dacref.py under signoff, with the same three changes:
*   QC1..QC4's bases moved from e to a new port eb (the QC-MF loop),
*   MP1's gate moved from g to a new port gb (the PTAT core's positive loop),
*   ports e eb g gb added. A 0 V source joins each pair, so the operating point
*   is dacref's own; its AC value injects the test signal (voltage injection at
*   a low-impedance source, e and g, into a high-impedance load, the QC bases and
*   MP1's gate).
* Prints: pm_deg (QC-MF loop, T = -v(e)/v(eb): 180 + phase at |T| = 1),
* fc_mhz (its crossover), t0_db (its gain at 1 kHz),
* ptat_lg_max (largest |v(g)/v(gb)| of the positive PTAT loop from 1 kHz to
* 10 GHz: below 1, it cannot oscillate), i_live_ma (dac5's code-16 current at
* the operating point: the live current that dacref_su.sp's start-up must
* reach), dacref inside dac5's vg at code 16.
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
Vinj eb e DC 0 AC 1
Vinj2 gb g DC 0 AC 0

.control
set num_threads=1
op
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
let ptat_lg_max = vecmax(abs(t2))
print ptat_lg_max
.endc
.end
