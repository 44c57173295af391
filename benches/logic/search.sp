DEVRA trim yield, one sample: the trim logic in d_cosim around the model with the tester's 10 mA
.include ../../spice/trim_cosim.sp
.include model.inc

vcc vcc 0 {vdd}
vddh vddh 0 {vddh}
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
* the bias detector high after power-up; START at 1.5 us waits for the hold-off
* (30 clocks after bias_ok's rise): the search runs from about 3.9 to 15.3 us
vbias bias_ok 0 pwl(0 0 0.5u 0 0.501u {vdd})
vstart start 0 pwl(0 0 1.5u 0 1.501u {vdd} 1.8u {vdd} 1.801u 0)
vfen fuse_en 0 0
vf4 f4 0 0
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
* hdr_off drives the model's header gate (trim_en: header off when high) directly
xtrim clk rst_n start cmp bias_ok f4 f3 f2 f1 f0 fuse_en
+ code4 code3 code2 code1 code0 half cmp_clk hdr_off done err vcc 0 devra_trim_a
nmod rfin rfout vcc vddh 0 iref hdr_off cmp_clk cmp code4 code3 code2 code1 code0 half devra_model
* the RF ports open, as in the trim procedure (benches/trim.sp): 1 Gohm, a DC path
rin rfin 0 1e9
rout rfout 0 1e9
* 10 mA, compliance VCC + 0.15 V, on from 1 us until TRIM_DONE (as benches/trim.sp)
vtst tst 0 {vdd+0.15}
vien ien 0 pwl(0 0 1u 0 1.001u 1)
biref tst iref i = 10m * v(ien) * (1 - v(done)/{vdd}) * (1 - exp(-max(v(tst)-v(iref), 0)/0.005))
ciref iref 0 10p
.csparam vddc={vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
shell ln -sf $ROOT/build/rtl/devra_trim.vvp .
save v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(err) i(vcc)
tran 5n 18u 0 10n uic
let dn = v(done)/vddc
meas tran t_done when dn=0.5 rise=1
let t1 = t_done + 1u
let t2 = t_done + 1.5u
meas tran i_trim avg i(vcc) from=$&t1 to=$&t2
meas tran b4 find v(code4) at=$&t1
meas tran b3 find v(code3) at=$&t1
meas tran b2 find v(code2) at=$&t1
meas tran b1 find v(code1) at=$&t1
meas tran b0 find v(code0) at=$&t1
meas tran e1 find v(err) at=$&t1
let vh = vddc/2
let code = 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
let err = e1 gt vh
let i_ma = -i_trim*1000
let t_us = t_done*1e6
echo "code = $&code"
echo "err = $&err"
echo "i_cells_ma = $&i_ma"
echo "trim_done_us = $&t_us"
.endc
.end
