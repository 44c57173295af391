DEVRA trim bench: the whole circuit on the bias view, the SAR through d_cosim
.include ../spice/lines_bias.sp
.include ../spice/devra_analog.sp
.include ../spice/trim_cosim.sp
.include ../spice/devra.sp

.param tstop=7.6u
.csparam tstop={tstop}
.csparam vddc={vdd}
.csparam vddhc={vddh}

* from zero (uic): an operating point with VDDH up failed with dacref's self-biased
* loop, one with VDDH at 0 for a sample of the extracted core (design notes)
vcc  vcc  0 pwl(0 0 0.2u {vdd})
vddh vddh 0 pwl(0 0 0.3u {vddh})
* The circuit, its RF ports open (the trim procedure: RFOUT's coupling
* capacitor, 4.7 nF to a load, would hold the collector line and SENSE through
* every decision; design notes); a 10 MHz TRIM_CLK, RST_N low for the first
* 300 ns, the fuses unused (FUSE_EN and FUSE low); TRIM_START rises at 2.6 us,
* when vbias has charged its board capacitor (about 2 us)
.include tester.inc
* the RF ports open: 1 Gohm, a DC path for the off-die capacitors' outer nodes
rin rfin 0 1e9
rout rfout 0 1e9
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
vfz fuse_en 0 0
vf4 fuse4 0 0
vf3 fuse3 0 0
vf2 fuse2 0 0
vf1 fuse1 0 0
vf0 fuse0 0 0
vstart start 0 pwl(0 0 2.6u 0 2.601u {vdd})
* IREF: 10 mA from the tester into the IREF pin (= SENSE), with compliance at
* VCC + 0.15 V as the trim procedure states (R13, R21): the source gives its
* full current up to about 30 mV below the compliance (knee 5 mV) and none at
* it, so SENSE stops there when a tried code is too low. On from 2.5 us until
* the tester sees TRIM_DONE.
vtst tst 0 {vdd+0.15}
vien ien 0 pwl(0 0 2.5u 0 2.501u 1)
biref tst iref i = 10m * v(ien) * (1 - v(done)/{vdd}) * (1 - exp(-max(v(tst)-v(iref), 0)/0.005))

.option method=gear reltol=1e-4
.control
set num_threads=1
* the Icarus image of rtl/devra_trim.sv, opened by d_cosim from the run folder
shell ln -sf $ROOT/build/rtl/devra_trim.vvp .
save v(vcc) v(vddh) v(iref) v(done) v(err) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vcc) i(vddh) v(xdut.cmp_clk) v(xdut.half) v(xdut.xan.vref)
+ i(v.xdut.xan.vic1) i(v.xdut.xan.vic2) i(v.xdut.xan.vic3) i(v.xdut.xan.vic4)
+ v(xdut.xan.c1x) v(xdut.xan.c2x) v(xdut.xan.c3x) v(xdut.xan.c4x)
+ v(xdut.xan.b1) v(xdut.xan.b2) v(xdut.xan.b3) v(xdut.xan.b4)
+ v(xdut.xan.xcore.xdac_sw4) v(xdut.xan.xcore.xdac_sw3) v(xdut.xan.xcore.xdac_sw2)
+ v(xdut.xan.xcore.xdac_sw1) v(xdut.xan.xcore.xdac_sw0) v(xdut.xan.xcore.xdac_swh)
tran 2n $&tstop 0 10n uic
let icells = i(v.xdut.xan.vic1) + i(v.xdut.xan.vic2) + i(v.xdut.xan.vic3) + i(v.xdut.xan.vic4)
* the transistor-level circuit with the logic's kit output buffers (R17); the
* flops run in d_cosim and draw none (the flow's report_power has theirs)
let ptot = -(i(vcc)*v(vcc) + i(vddh)*v(vddh))
let dn = v(done)/v(vcc)
let cc = v(xdut.cmp_clk)/v(vcc)
* untrimmed: code 16, normal operation, before IREF
meas tran i_untrim avg icells from=2.0u to=2.5u
* the search must end
meas tran t_done when dn=0.5 rise=1
* trimmed bias and power in normal operation (R2)
let t1 = t_done + 1u
let t2 = t_done + 1.5u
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
meas tran sense_peak max v(iref) from=2.6u to=$&t_done
meas tran vref_last find v(xdut.xan.vref) at=$&t_last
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
let sense_over_vref = sense_peak - vref_last
echo "sense_over_vref_v = $&sense_over_vref"
echo "vc_min_v = $&vcmin"
echo "vcb_min_v = $&vcb_min_v"
echo "switch_faults = $&nbad"
echo "trim_done_us = $&trim_done_us"
* the search for the datasheet's plot, on the tran step's grid
let codev = 16*(v(code4) gt vh) + 8*(v(code3) gt vh) + 4*(v(code2) gt vh) + 2*(v(code1) gt vh) + (v(code0) gt vh)
let sense = v(iref)
let vref = v(xdut.xan.vref)
let donev = v(done)
linearize icells sense vref donev codev
set wr_singlescale
wrdata trim_wave.dat icells sense vref donev codev
.endc
.end
