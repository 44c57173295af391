DEVRA logic bench, second run: the trim logic in d_cosim around the Verilog-A model
* The tester's pins, the bias detector's bias_ok and IREF follow stimulus.inc,
* the RF ports ports.inc (open, or the board's 50 ohm source and load), both
* written by benches/logic.py; IREF has the trim procedure's compliance,
* VCC + 0.15 V, as in benches/trim.sp.
.include ../../spice/trim_cosim.sp
.include model.inc
.include stimulus.inc
.include ports.inc

vcc vcc 0 {vdd}
vddh vddh 0 {vddh}
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
* hdr_off drives the model's header gate (trim_en: header off when high) directly
xtrim clk rst_n start cmp bias_ok f4 f3 f2 f1 f0 fuse_en
+ code4 code3 code2 code1 code0 half cmp_clk hdr_off done err vcc 0 devra_trim_a
nmod rfin rfout vcc vddh 0 iref hdr_off cmp_clk cmp code4 code3 code2 code1 code0 half devra_model
vtst tst 0 {vdd+0.15}
biref tst iref i = v(iset) * (1 - exp(-max(v(tst)-v(iref), 0)/0.005))
ciref iref 0 10p

.option method=gear reltol=1e-4
.control
set num_threads=1
shell ln -sf $ROOT/build/rtl/devra_trim.vvp .
save v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(hdr_off) v(done) v(err) v(cmp_clk) v(start) v(fuse_en) v(iset) v(bias_ok)
tran 5n $&tstop 0 10n uic
set wr_singlescale
wrdata logic.dat v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(hdr_off) v(done) v(err) v(cmp_clk) v(start) v(fuse_en) v(iset) v(bias_ok)
echo "logic run done"
.endc
.end
