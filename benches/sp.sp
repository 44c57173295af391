DEVRA S-parameters at a given code, RF view (run by benches/sp.py after the trim)
.include ../spice/lines_rf.sp
.include ../spice/devra_analog.sp

* the trim's code at this corner, 0/1 a bit, set by benches/sp.py (R6)
.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0
.csparam vddc={vdd}

.include at_code.inc
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xan rfin rfout vcc vddh 0 iref trim_en cmp_clk cmp code4 code3 code2 code1 code0 half bias_ok devra_analog

.option method=gear reltol=1e-4
.control
set num_threads=1
* the operating point starts at gmin stepping, without the plain Newton
* iteration from zero first: that iteration sent the HBTs' self-heating to NaN
* and left gmin and source stepping nowhere to start (the buffered replica of
* R31, runs VB7, FO1); a point that the stepping misses is sought by a
* transient with the supplies ramped over 10 us (ngspice's transient op)
optran 0 1 1 10n 20u 10u
op
let vh = vddc/2
* the code read back from the deck's own sources
let code_used = 16*(v(code4) gt vh) + 8*(v(code3) gt vh) + 4*(v(code2) gt vh) + 2*(v(code1) gt vh) + (v(code0) gt vh)
let icells = i(v.xan.vic1) + i(v.xan.vic2) + i(v.xan.vic3) + i(v.xan.vic4)
let i_cells_ma = icells*1000
echo "code_used = $&code_used"
echo "i_cells_op_ma = $&i_cells_ma"
* the low end, 10 kHz to 0.1 GHz (the off-die parts' corner, near 1 MHz)
sp dec 20 10k 100Meg
set wr_singlescale
wrdata sp_low.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 600 0.1G 60G
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
