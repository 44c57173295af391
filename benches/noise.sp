DEVRA noise figure at a given code, RF view (run by benches/noise.py after the trim)
.include ../spice/lines_rf.sp
.include ../spice/devra_analog.sp

.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0
.csparam vddc={vdd}

.include at_code.inc
vin src 0 dc 0 ac 1
rs src rfin 50
* noiseless load: NF counts the two-port's noise only
rl rfout 0 50 noisy=0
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
let code_used = 16*(v(code4) gt vh) + 8*(v(code3) gt vh) + 4*(v(code2) gt vh) + 2*(v(code1) gt vh) + (v(code0) gt vh)
echo "code_used = $&code_used"
* the cells' current at this operating point: benches/noise.py holds it to the trim's
let icells = i(v.xan.vic1) + i(v.xan.vic2) + i(v.xan.vic3) + i(v.xan.vic4)
let i_cells_ma = icells*1000
echo "i_cells_op_ma = $&i_cells_ma"
noise v(rfout) vin lin 5 9.8G 10.2G
setplot noise1
* referred to vin, the source resistor's own noise included
let in10 = inoise_spectrum[2]
let f10 = frequency[2]
echo "inoise_10g = $&in10"
echo "noise_freq = $&f10"
.endc
.end
