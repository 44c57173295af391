DEVRA eye: a PRBS7 pattern through the Verilog-A model
* The model card (devra_model.inc, .model devra_m) and the pattern
* (pattern.inc: the corner's vdd, vddh and temperature, the code's bits
* c4..c0, vsrc, .param tstop and tstep) are written by benches/eye.py
* (run_model(), for `make eye` and the model bench).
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
tran $&tstep $&tstop 0 $&tstep
linearize v(src) v(rfout)
set wr_singlescale
wrdata eye.dat v(src) v(rfout)
echo "eye run done"
.endc
.end
