* devra_trim_a smoke: four searches through d_cosim against an ideal comparator
.param vdd=1.2
* the search window: 13 us fits the default image (SETTLE_CYCLES 16: a search
* 11.7 us from START); 41.5u for the settle64 image (40.2 us), here and in
* `let tw`, with its vvp name
.param tw=13u
* the first window's extra: bias_ok rises at 1 us and the first START (0.5 us)
* waits for the hold-off (3.2 us from bias_ok's rise to the search)
.param t0=3.5u
.include $ROOT/spice/trim_cosim.sp

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
* rst_n low from power-on, released at 230 ns
Vrst rst_n 0 pwl(0 0 230n 0 231n {vdd})
* the bias detector: high after a delay, 1 us
Vbias bias_ok 0 pwl(0 0 1u 0 1.001u {vdd})
* one start pulse (300 ns) at the beginning of each window; the first one
* before bias_ok, deferred
Vstart start 0 pwl(0 0
+ {0.5u} 0 {0.5u+1n} {vdd} {0.8u} {vdd} {0.8u+1n} 0
+ {t0+0.5u+tw} 0 {t0+0.5u+tw+1n} {vdd} {t0+0.8u+tw} {vdd} {t0+0.8u+tw+1n} 0
+ {t0+0.5u+2*tw} 0 {t0+0.5u+2*tw+1n} {vdd} {t0+0.8u+2*tw} {vdd} {t0+0.8u+2*tw+1n} 0
+ {t0+0.5u+3*tw} 0 {t0+0.5u+3*tw+1n} {vdd} {t0+0.8u+3*tw} {vdd} {t0+0.8u+3*tw+1n} 0)
* target in LSB (1 V = 1 LSB), changed while the logic is done; codes ceil(target - 0.5):
* 19, 31, 31 with err (the half step saturates), 0 with err (no IREF)
Vtarget target 0 pwl(0 19.3
+ {t0+0.3u+tw} 19.3 {t0+0.3u+tw+1n} 30.8
+ {t0+0.3u+2*tw} 30.8 {t0+0.3u+2*tw+1n} 31.9
+ {t0+0.3u+3*tw} 31.9 {t0+0.3u+3*tw+1n} 0)

Xdut clk rst_n start cmp bias_ok 0 0 0 0 0 0
+ code4 code3 code2 code1 code0 half cmp_clk hdr_off done err vdd 0
+ devra_trim_a vvp="devra_trim.vvp"

* Behavioural DAC in LSB and comparator decision (1 V = "too little current");
* SENSE shows the direction only with the header off: with hdr_off low the
* decision is the wrong one
Bcode codev 0 V = (16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/v(vdd)
Bdac dacv 0 V = v(codev) + 0.5*v(half)/v(vdd)
Bdec dec 0 V = (v(hdr_off) > 0.5*v(vdd)) ? (v(target) > v(dacv) ? 1 : 0) : (v(target) > v(dacv) ? 0 : 1)
Acin [dec cclk_n] [d_dec d_cclk] cmp_in
Bcclk_n cclk_n 0 V = v(cmp_clk)/v(vdd)
.model cmp_in adc_bridge in_low=0.5 in_high=0.5
Alatch d_dec d_cclk NULL NULL d_cmp d_cmpb cmp_latch
.model cmp_latch d_dff clk_delay=30n
Acout [d_cmp] [u_cmp] cmp_out
.model cmp_out dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n
Bcmp cmp 0 V = v(u_cmp)*v(vdd)
Bdone donev 0 V = v(done)/v(vdd)
Berr errv 0 V = v(err)/v(vdd)

.control
set num_threads=1
shell ln -sf $ROOT/build/rtl/devra_trim.vvp $ROOT/build/rtl/devra_trim_settle64.vvp .
* the search window and the first window's extra again (keep equal to the .params)
let tw = 13u
let t0 = 3.5u
let tstop = t0 + 0.3u + 4*tw
let t1 = t0 + 0.3u + tw
let t2 = t0 + 0.3u + 2*tw
let t3 = t0 + 0.3u + 3*tw
let t4 = t0 + 0.3u + 4*tw - 1n
tran 1n $&tstop
let vh = 0.5*v(vdd)[1]
meas tran code_reset find v(codev) at=200n
meas tran vdd_v find v(vdd) at=1u
meas tran hdr_off_v max v(hdr_off) from=0 to=$&t1
meas tran code_19p3 find v(codev) at=$&t1
meas tran done_19p3 find v(donev) at=$&t1
meas tran err_19p3 find v(errv) at=$&t1
meas tran code_30p8 find v(codev) at=$&t2
meas tran done_30p8 find v(donev) at=$&t2
meas tran err_30p8 find v(errv) at=$&t2
meas tran code_31p9 find v(codev) at=$&t3
meas tran done_31p9 find v(donev) at=$&t3
meas tran err_31p9 find v(errv) at=$&t3
meas tran code_0 find v(codev) at=$&t4
meas tran done_0 find v(donev) at=$&t4
meas tran err_0 find v(errv) at=$&t4
* the first START waits for bias_ok and the hold-off: bias_ok's rise to done
meas tran bias_s trig v(bias_ok) val=$&vh rise=1 targ v(done) val=$&vh rise=1
* a START with the logic ready: its rise to done (the second window)
meas tran search_s trig v(start) val=$&vh rise=2 targ v(done) val=$&vh rise=2
let bias_us = bias_s*1e6
let search_us = search_s*1e6
print bias_us search_us
.endc
.end
