DEVRA bias rail: the cells' current at code 16 from VDDH 3.0 to 3.6 V (R12), bias view
* Normal operation at code 16 as DC sources (benches/at_code.inc: header on,
* half cell off, no IREF), as benches/live_op.sp; the bias rail swept.
* Prints: rail_pct = |I(3.6 V) - I(3.0 V)| / I(3.3 V) in %, the four gain cells'
* collector current; i_30_ma, i_33_ma, i_36_ma (that current at each rail).
.include ../spice/lines_bias.sp
.include ../spice/core.sp
.include ../spice/devra_analog.sp

.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0

.include at_code.inc
rin rfin 0 50
rout rfout 0 50
xan rfin rfout vcc vddh 0 iref trim_en cmp_clk cmp code4 code3 code2 code1 code0 half devra_analog

.option method=gear reltol=1e-4
.control
set num_threads=1
dc vddh 3.0 3.6 0.3
let ic = i(v.xan.vic1) + i(v.xan.vic2) + i(v.xan.vic3) + i(v.xan.vic4)
let rail_pct = 100 * abs((ic[2] - ic[0]) / ic[1])
let i_30_ma = 1000 * ic[0]
let i_33_ma = 1000 * ic[1]
let i_36_ma = 1000 * ic[2]
print rail_pct i_30_ma i_33_ma i_36_ma
.endc
.end
