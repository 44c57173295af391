DEVRA live operating point at a given code, bias view, rails up (run by benches/startup.py)
.include ../spice/lines_bias.sp
.include ../spice/devra_analog.sp

* the code, 0/1 a bit, set by the bench
.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0

.include at_code.inc
rin rfin 0 50
rout rfout 0 50
* no logic: one d_cosim image serves one analysis only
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
let i_live = i(v.xan.vic1) + i(v.xan.vic2) + i(v.xan.vic3) + i(v.xan.vic4)
let i_live_ma = i_live*1000
echo "i_live_ma = $&i_live_ma"
.endc
.end
