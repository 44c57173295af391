DEVRA eye on transistors: a PRBS7 pattern through the RF view at the trimmed code (run by benches/eye/eye_tr.py)
* benches/eye/eye_tr.py runs the trim first, sets c4..c0 to its code and
* includes the pattern (pattern_*.inc: vsrc, .param tstep and tstop, from
* benches/eye.py) after the title; signoff's header and cells come first.
.include ../../spice/lines_rf.sp
.include ../../spice/devra_analog.sp

* the trim's code at this corner, 0/1 a bit (R6)
.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0
.csparam vddc={vdd}

.include ../at_code.inc
* 50 ohm source (vsrc, the pattern) and load
rs src rfin 50
rl rfout 0 50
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
* only what the figures need: the pattern, the output, the code, the cells' current
save v(src) v(rfout) v(code4) v(code3) v(code2) v(code1) v(code0)
save v.xan.vic1#branch v.xan.vic2#branch v.xan.vic3#branch v.xan.vic4#branch
* from the operating point (no uic): the couplings start charged to the
* source's level before the pattern, the pattern's mean (benches/eye.py)
tran $&tstep $&tstop 0 $&tstep
let vh = vddc/2
* the code read back from the deck's own sources, and the cells' current at
* the operating point (t = 0)
let code_used = 16*(v(code4)[0] gt vh) + 8*(v(code3)[0] gt vh) + 4*(v(code2)[0] gt vh) + 2*(v(code1)[0] gt vh) + (v(code0)[0] gt vh)
let icells = (i(v.xan.vic1) + i(v.xan.vic2) + i(v.xan.vic3) + i(v.xan.vic4))*1000
let i_cells_op_ma = icells[0]
echo "code_used = $&code_used"
echo "i_cells_op_ma = $&i_cells_op_ma"
linearize v(src) v(rfout)
set wr_singlescale
wrdata eye.dat v(src) v(rfout)
echo "eye run done"
.endc
.end
