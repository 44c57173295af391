DEVRA trim bench: the whole circuit on the bias view, the SAR through d_cosim
.include ../spice/lines_bias.sp
.include ../spice/devra_analog.sp
.include ../spice/trim_cosim.sp
.include ../spice/devra.sp

* The case, as .params that rows set with `at`:
*   rsrc, rload: the board's source on RFIN and load on RFOUT behind the
*     off-die coupling capacitors; 1e9 (default) is the port open, 50 the
*     board connected (R27);
*   vf = 1: VDDH up first, VCC an unpowered rail until 3 us (R18, R26, R28);
*   tvddh: VDDH's ramp starts here (0: with VCC; later: the bias comes up
*     after the START, R28).
.param rsrc=1e9
.param rload=1e9
.param vf=0
.param tvddh=0
* tread = 1: after a 27 C run, the post (benches/trim_temp.py) reads the bias
* at -40 and 85 C at the code found (R29); rows that judge no read set 0
.param tread=1
* to 17.5 us after the last rail: bias_ok about 1 us after VDDH, the hold-off
* 3 us, six decisions of 1.9 us, the bias read 1 to 1.5 us after TRIM_DONE;
* tadd: more for a longer search (make trim-r4)
.param tadd=0
.param tstop={max(vf*4.2u, tvddh) + 17.5u + tadd}
.csparam tstop={tstop}
.csparam vddc={vdd}
.csparam vddhc={vddh}
.csparam vfc={vf}
.csparam treadc={tread}

* from zero (uic): an operating point with VDDH up failed with dacref's self-biased
* loop, one with VDDH at 0 for a sample of the extracted core (design notes)
vddh vddh 0 pwl(0 0 {tvddh+1n} 0 {tvddh+0.3u} {vddh})
* the core rail: a source behind a switch that closes at 0 (vf = 0) or 3 us (vf = 1)
vccs vccs 0 pwl(0 0 0.2u {(1-vf)*vdd} {vf*3u+0.2u+1n} {(1-vf)*vdd} {vf*4u+0.2u+2n} {vdd})
vcon vcon 0 pwl(0 {1-vf} {vf*3u+1n} {1-vf} {vf*3u+2n} 1)
svcc vccs vcc vcon 0 railsw
.model railsw sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
* with vf = 1 VCC is an unpowered rail until then: the rest of the chip's core domain
cvcc vcc 0 {100p*vf + 1f}
rvcc vcc 0 {10k/max(vf, 1e-9)}
* The circuit; a 10 MHz TRIM_CLK, RST_N low for 300 ns once VCC is up, the
* fuses unused (FUSE_EN and FUSE low). TRIM_START rises inside the reset and
* stays high: the earliest START the logic takes (R28); the logic defers it
* until bias_ok has held for its hold-off. The tester's IREF comes on with it.
.include tester.inc
* the RF ports: the board's source and load, or open (1 Gohm, a DC path for
* the off-die capacitors' outer nodes)
rin rfin 0 {rsrc}
rout rfout 0 {rload}
* TRIM_CLK, 10 MHz: a full-swing sine. The logic takes its edges at VCC/2,
* 50 ns + k x 100 ns as a pulse's; a sine sets no breakpoint, so the solver
* takes half the time points a pulse's four corners a period cost (run RT2)
vclk clk 0 sin({vdd/2} {vdd/2} 10Meg 0 0 -180)
vrst rst_n 0 pwl(0 0 {vf*4.2u+300n} 0 {vf*4.2u+301n} {vdd})
vfz fuse_en 0 0
vf4 fuse4 0 0
vf3 fuse3 0 0
vf2 fuse2 0 0
vf1 fuse1 0 0
vf0 fuse0 0 0
vstart start 0 pwl(0 0 {vf*4.2u+250n} 0 {vf*4.2u+251n} {vdd})
* IREF: 10 mA from the tester into the IREF pin (= SENSE), with compliance at
* VCC + 0.15 V as the trim procedure states (R13, R21): the source gives its
* full current up to about 30 mV below the compliance (knee 5 mV) and none at
* it. On with START until the tester sees TRIM_DONE; while the header is on it
* returns through the header to VCC (the procedure's VCC source sinks it).
vtst tst 0 {vdd+0.15}
vien ien 0 pwl(0 0 {vf*4.2u+250n} 0 {vf*4.2u+251n} 1)
biref tst iref i = 10m * v(ien) * (1 - v(done)/{vdd}) * (1 - exp(-max(v(tst)-v(iref), 0)/0.005))

* reltol 1e-3 here (the configuration sets 1e-4): 30 % fewer Newton iterations
* and the same code and current to five digits at tt (run RT1)
.option method=gear reltol=1e-3
.control
set num_threads=1
* the Icarus image of rtl/devra_trim.sv, opened by d_cosim from the run folder
shell ln -sf $ROOT/build/rtl/devra_trim.vvp .
save v(vcc) v(vddh) v(iref) v(done) v(err) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vccs) i(vddh) v(xdut.cmp_clk) v(xdut.half) v(xdut.trim_en) v(xdut.bias_ok)
+ i(v.xdut.xan.vic1) i(v.xdut.xan.vic2) i(v.xdut.xan.vic3) i(v.xdut.xan.vic4)
+ v(xdut.xan.c1x) v(xdut.xan.c2x) v(xdut.xan.c3x) v(xdut.xan.c4x)
+ v(xdut.xan.b1) v(xdut.xan.b2) v(xdut.xan.b3) v(xdut.xan.b4)
+ v(xdut.xan.xcore.xdac_sw4) v(xdut.xan.xcore.xdac_sw3) v(xdut.xan.xcore.xdac_sw2)
+ v(xdut.xan.xcore.xdac_sw1) v(xdut.xan.xcore.xdac_sw0) v(xdut.xan.xcore.xdac_swh)
tran 2n $&tstop 0 10n uic
let icells = i(v.xdut.xan.vic1) + i(v.xdut.xan.vic2) + i(v.xdut.xan.vic3) + i(v.xdut.xan.vic4)
* the transistor-level circuit with the logic's kit output buffers (R17); the
* flops run in d_cosim and draw none (the flow's report_power has theirs);
* the VCC source's current less the unpowered-rail stand-in's (vf = 1 only)
let ptot = -(i(vccs)*v(vcc) + i(vddh)*v(vddh)) - v(vcc)*v(vcc)/(1e4/max(vfc, 1e-9))
let dn = v(done)/vddc
let cc = v(xdut.cmp_clk)/vddc
let hw = v(xdut.trim_en)/vddc
let bok = v(xdut.bias_ok)/vddc
* bias_ok, then the hold-off: the first window opens the search's first decision (R28)
meas tran t_bias_ok when bok=0.5 rise=last
meas tran t_window when hw=0.5 rise=1
* untrimmed: code 16 (the search's first trial), normal operation, header on
let tu1 = t_window - 0.6u
let tu2 = t_window - 0.1u
meas tran i_untrim avg icells from=$&tu1 to=$&tu2
* the search must end
meas tran t_done when dn=0.5 rise=1
* trimmed bias and power in normal operation (R2)
let t1 = t_done + 1u
let t2 = t_done + 1.5u
* TRIM_ERR as the tester reads it with the code, 1 us after DONE (it moves
* on DONE's own clock edge)
meas tran err_done find v(err) at=$&t1
meas tran i_trim avg icells from=$&t1 to=$&t2
meas tran p_trim avg ptot from=$&t1 to=$&t2
* the code held for fusing
meas tran b4 find v(code4) at=$&t1
meas tran b3 find v(code3) at=$&t1
meas tran b2 find v(code2) at=$&t1
meas tran b1 find v(code1) at=$&t1
meas tran b0 find v(code0) at=$&t1
let vh = vddc/2
let code = 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
* SENSE at the last compare (the half-LSB step is the sixth), and its peak (R13)
meas tran t_last when cc=0.5 rise=6
meas tran sense_last find v(iref) at=$&t_last
meas tran sense_peak max v(iref) from=$&t_window to=$&t_done
* collectors after trim, normal operation (R3, R8)
meas tran vc1 avg v(xdut.xan.c1x) from=$&t1 to=$&t2
meas tran vc2 avg v(xdut.xan.c2x) from=$&t1 to=$&t2
meas tran vc3 avg v(xdut.xan.c3x) from=$&t1 to=$&t2
meas tran vc4 avg v(xdut.xan.c4x) from=$&t1 to=$&t2
meas tran vb1 avg v(xdut.xan.b1) from=$&t1 to=$&t2
meas tran vb4 avg v(xdut.xan.b4) from=$&t1 to=$&t2
let vcmin = vc1
if vc2 < vcmin
  let vcmin = vc2
end
if vc3 < vcmin
  let vcmin = vc3
end
if vc4 < vcmin
  let vcmin = vc4
end
let vbmax = vb1
if vb4 > vbmax
  let vbmax = vb4
end
* R5: at each of the six compares and after done, every DAC switch input
* (the iout-side switch gate, low when its bit is 1) must follow its bit
let nbad = 0
let k = 1
while k le 7
  if k le 6
    meas tran ts when cc=0.5 rise=$&k
  else
    let ts = t1
  end
  meas tran q4 find v(code4) at=$&ts
  meas tran q3 find v(code3) at=$&ts
  meas tran q2 find v(code2) at=$&ts
  meas tran q1 find v(code1) at=$&ts
  meas tran q0 find v(code0) at=$&ts
  meas tran qh find v(xdut.half) at=$&ts
  meas tran s4 find v(xdut.xan.xcore.xdac_sw4) at=$&ts
  meas tran s3 find v(xdut.xan.xcore.xdac_sw3) at=$&ts
  meas tran s2 find v(xdut.xan.xcore.xdac_sw2) at=$&ts
  meas tran s1 find v(xdut.xan.xcore.xdac_sw1) at=$&ts
  meas tran s0 find v(xdut.xan.xcore.xdac_sw0) at=$&ts
  meas tran sh find v(xdut.xan.xcore.xdac_swh) at=$&ts
  let hh = vddhc/2
  let nbad = nbad + ((q4 gt vh) eq (s4 gt hh)) + ((q3 gt vh) eq (s3 gt hh))
  let nbad = nbad + ((q2 gt vh) eq (s2 gt hh)) + ((q1 gt vh) eq (s1 gt hh))
  let nbad = nbad + ((q0 gt vh) eq (s0 gt hh)) + ((qh gt vh) eq (sh gt hh))
  let k = k + 1
end
let target = 10m
let bias_err_pct = abs(i_trim - target)/target*100
let bias_err_untrimmed_pct = abs(i_untrim - target)/target*100
let power_mw = p_trim*1000
let i_cells_ma = i_trim*1000
let i_untrim_ma = i_untrim*1000
let vcb_min_v = vcmin - vbmax
let trim_done_us = t_done*1e6
echo "bias_err_pct = $&bias_err_pct"
echo "bias_err_untrimmed_pct = $&bias_err_untrimmed_pct"
echo "code = $&code"
echo "power_mw = $&power_mw"
echo "i_cells_ma = $&i_cells_ma"
echo "i_untrimmed_ma = $&i_untrim_ma"
echo "sense_last_v = $&sense_last"
echo "sense_peak_v = $&sense_peak"
let sense_over_vcc = sense_peak - vddc
echo "sense_over_vcc_v = $&sense_over_vcc"
let trim_err = err_done gt vh
echo "trim_err = $&trim_err"
echo "tread = $&treadc"
let bias_ok_us = t_bias_ok*1e6
let search_start_us = t_window*1e6
echo "bias_ok_us = $&bias_ok_us"
echo "search_start_us = $&search_start_us"
echo "vc_min_v = $&vcmin"
echo "vcb_min_v = $&vcb_min_v"
echo "switch_faults = $&nbad"
echo "trim_done_us = $&trim_done_us"
* the search for the datasheet's plot, on the tran step's grid
let codev = 16*(v(code4) gt vh) + 8*(v(code3) gt vh) + 4*(v(code2) gt vh) + 2*(v(code1) gt vh) + (v(code0) gt vh)
let sense = v(iref)
let hdr_off = v(xdut.trim_en)
let donev = v(done)
linearize icells sense hdr_off donev codev
set wr_singlescale
wrdata trim_wave.dat icells sense hdr_off donev codev
.endc
.end
