DEVRA start-up bench: the bias rail comes up with the search idle, bias view
.include ../spice/lines_bias.sp
.include ../spice/devra_analog.sp
.include ../spice/trim_cosim.sp
.include ../spice/devra.sp

* the case, set by benches/startup.py: vf = 1 brings VDDH up before VCC (R18, R26);
* fen = 1 holds code = FUSE (f4..f0), through reset too (R18)
.param vf=0
.param fen=0
.param f4=0
.param f3=0
.param f2=0
.param f1=0
.param f0=0
* run to 6 us (7.7 us with VDDH first): the last rail is up 4.5 us (3.5 us) before
* the end; 6 us since the board capacitors of issue 11 (vbias 1 nF and RFIN's,
* 2.2 nF then) charged at power-up from the DAC, 1.6 mA at code 0 (run L11); since
* R31 the vbias buffer charges them (RFIN's 3.3 nF) and the rows settle sooner
.csparam tstop={6u+vf*1.7u}

vddh vddh 0 pwl(0 0 0.5u 0 1.5u {vddh})
* the core rail: a source behind a switch that closes at 0 (vf = 0) or 3 us (vf = 1)
vccs vccs 0 pwl(0 0 0.2u {(1-vf)*vdd} {vf*3u+0.2u+1n} {(1-vf)*vdd} {vf*4u+0.2u+2n} {vdd})
vcon vcon 0 pwl(0 {1-vf} {vf*3u+1n} {1-vf} {vf*3u+2n} 1)
svcc vccs vcc vcon 0 railsw
.model railsw sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
* with vf = 1 VCC is an unpowered rail until then: the rest of the chip's core domain
cvcc vcc 0 100p
rvcc vcc 0 10k
* the circuit, the board's 50 ohm source and load, the tester's pins
.include tester.inc
.include board.inc
* TRIM_CLK, 10 MHz: a full-swing sine. The logic takes its edges at VCC/2,
* 50 ns + k x 100 ns as a pulse's; a sine sets no breakpoint, so the solver
* takes half the time points a pulse's four corners a period cost (run RT2)
vclk clk 0 sin({vdd/2} {vdd/2} 10Meg 0 0 -180)
* RST_N low to 0.3 us (vf = 0), or to 0.3 us after VCC is up (vf = 1), TRIM_CLK running
* from the start: in Icarus a
* reset low from t = 0 is no edge, and flops that see no clock edge in it stay unknown
vrst rst_n 0 pwl(0 0 {vf*4.2u+300n} 0 {vf*4.2u+301n} {vdd})
vstart start 0 0
vfen fuse_en 0 {fen*vdd}
vf4 fuse4 0 {f4*vdd}
vf3 fuse3 0 {f3*vdd}
vf2 fuse2 0 {f2*vdd}
vf1 fuse1 0 {f1*vdd}
vf0 fuse0 0 {f0*vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
* the Icarus image of rtl/devra_trim.sv, opened by d_cosim from the run folder
shell ln -sf $ROOT/build/rtl/devra_trim.vvp .
* the seven switch inputs of dac5 (low is on): sw4..sw0 and swh follow the code
* and half, swf (the fixed cell's, level shifter XLF, whose input is VCC) is on
* while VCC is up
save v(vddh) v(vcc) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.half)
+ i(v.xdut.xan.vic1) i(v.xdut.xan.vic2) i(v.xdut.xan.vic3) i(v.xdut.xan.vic4)
+ v(xdut.xan.xcore.xdac_sw4) v(xdut.xan.xcore.xdac_sw3) v(xdut.xan.xcore.xdac_sw2)
+ v(xdut.xan.xcore.xdac_sw1) v(xdut.xan.xcore.xdac_sw0) v(xdut.xan.xcore.xdac_swh)
+ v(xdut.xan.xcore.xdac_swf)
* from zero: an operating point with the HBTs at zero current failed for a sample
* of the extracted core
tran 2n $&tstop 0 10n uic
let icells = i(v.xdut.xan.vic1) + i(v.xdut.xan.vic2) + i(v.xdut.xan.vic3) + i(v.xdut.xan.vic4)
set wr_singlescale
set wr_vecnames
wrdata startup.dat icells v(vddh) v(vcc) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.half)
+ v(xdut.xan.xcore.xdac_sw4) v(xdut.xan.xcore.xdac_sw3) v(xdut.xan.xcore.xdac_sw2)
+ v(xdut.xan.xcore.xdac_sw1) v(xdut.xan.xcore.xdac_sw0) v(xdut.xan.xcore.xdac_swh)
+ v(xdut.xan.xcore.xdac_swf)
.endc
.end
