DEVRA eye: a PRBS7 or long-run pattern through the Verilog-A model
* The model card (devra_model.inc, .model devra_m) and the pattern
* (pattern.inc: the corner's vdd, vddh and temperature, the code's bits
* c4..c0, vsrc, .param tstep, tstop, tstart and tmax) are written by
* benches/eye.py (run_deck(), for `make eye`, `make eye-cid` and the model
* bench): the PRBS7 eye keeps every point from 0 with steps of at most tstep;
* the long-run eye keeps only its judged window (from tstart), and its steps
* before that window are limited by tmax and the source's corners.
.include devra_model.inc
.include pattern.inc
.include ../at_code.inc

* 50 ohm source and load
rs src rfin 50
rl rfout 0 50
nan rfin rfout vcc vddh 0 iref trim_en cmp_clk cmp code4 code3 code2 code1 code0 half devra_m

.control
set num_threads=1
pre_osdi $ROOT/build/model/devra.osdi
tran $&tstep $&tstop $&tstart $&tmax
linearize v(src) v(rfout)
set wr_singlescale
wrdata eye.dat v(src) v(rfout)
echo "eye run done"
.endc
.end
