DEVRA logic bench, second run: the trim logic in d_cosim around the Verilog-A model
* The tester's pins and IREF follow stimulus.inc (written by benches/logic.py);
* IREF has the trim procedure's compliance, VCC + 0.15 V, as in benches/trim.sp.
.include ../../spice/trim_cosim.sp
.include model.inc
.include stimulus.inc

vcc vcc 0 {vdd}
vddh vddh 0 {vddh}
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
xtrim clk rst_n start cmp f4 f3 f2 f1 f0 fuse_en
+ code4 code3 code2 code1 code0 half cmp_clk trim_en done err vcc 0 devra_trim_a
nmod rfin rfout vcc vddh 0 iref trim_en cmp_clk cmp code4 code3 code2 code1 code0 half devra_model
* the RF ports open, as in the trim procedure (benches/trim.sp): 1 Gohm, a DC path
rin rfin 0 1e9
rout rfout 0 1e9
vtst tst 0 {vdd+0.15}
biref tst iref i = v(iset) * (1 - exp(-max(v(tst)-v(iref), 0)/0.005))
ciref iref 0 10p

.option method=gear reltol=1e-4
.control
set num_threads=1
shell ln -sf $ROOT/build/rtl/devra_trim.vvp .
save v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(trim_en) v(done) v(err) v(cmp_clk) v(start) v(fuse_en) v(iset)
tran 5n $&tstop 0 10n uic
set wr_singlescale
wrdata logic.dat v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(trim_en) v(done) v(err) v(cmp_clk) v(start) v(fuse_en) v(iset)
echo "logic run done"
.endc
.end
