DEVRA fused-code read (R29): the whole circuit fused at a code, the cells' current from a transient
* A tester trims once at 27 C and fuses the code; this deck reads the cells'
* current at that code at the temperature signoff gives (a row's at = {temp},
* or `signoff sim ... --at temp=-40`). The circuit as benches/startup.sp
* builds it (bias view, the board's 50 ohm source and load), FUSE_EN high
* from the start, both rails ramped from zero; never an operating point: a
* self-biased dacref may rest at another state there (design notes).
.include ../spice/lines_bias.sp
.include ../spice/devra_analog.sp
.include ../spice/trim_cosim.sp
.include ../spice/devra.sp

* the fused code, 0/1 a bit (code 12 here; rows and runs set their own)
.param f4=0
.param f3=1
.param f2=1
.param f1=0
.param f0=0
.csparam vddc={vdd}
.csparam fcode={16*f4+8*f3+4*f2+2*f1+f0}

* rails from zero: VCC by 0.2 us, VDDH from 0.5 to 1.5 us (as startup.sp);
* the start-up settles within 2.2 to 3.7 us of VDDH (CI10's startup rows),
* so the cells are read over 5.5 to 6 us and checked against 5 to 5.5 us
vcc  vcc  0 pwl(0 0 0.2u {vdd})
vddh vddh 0 pwl(0 0 0.5u 0 1.5u {vddh})
* the top subckt's pins only, the logic's own ports left to it
xdut rfin rfout vcc vddh 0 clk start rst_n iref fuse4 fuse3 fuse2 fuse1 fuse0 fuse_en
+ code4 code3 code2 code1 code0 done err devra
.include board.inc
* TRIM_CLK, 10 MHz: a full-swing sine. The logic takes its edges at VCC/2,
* 50 ns + k x 100 ns as a pulse's; a sine sets no breakpoint, so the solver
* takes half the time points a pulse's four corners a period cost (run RT2)
vclk clk 0 sin({vdd/2} {vdd/2} 10Meg 0 0 -180)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
vstart start 0 0
vfen fuse_en 0 {vdd}
vf4 fuse4 0 {f4*vdd}
vf3 fuse3 0 {f3*vdd}
vf2 fuse2 0 {f2*vdd}
vf1 fuse1 0 {f1*vdd}
vf0 fuse0 0 {f0*vdd}

* reltol 1e-3 as the trim deck (run RT1: the same code and current to five digits)
.option method=gear reltol=1e-3
.control
set num_threads=1
* the Icarus image of rtl/devra_trim.sv, opened by d_cosim from the run folder
shell ln -sf $ROOT/build/rtl/devra_trim.vvp .
save v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(v.xdut.xan.vic1) i(v.xdut.xan.vic2) i(v.xdut.xan.vic3) i(v.xdut.xan.vic4)
* from zero: an operating point with the HBTs at zero current failed for a
* sample of the extracted core (startup.sp)
tran 2n 6u 0 10n uic
let icells = i(v.xdut.xan.vic1) + i(v.xdut.xan.vic2) + i(v.xdut.xan.vic3) + i(v.xdut.xan.vic4)
meas tran i_late avg icells from=5.5u to=6u
meas tran i_early avg icells from=5u to=5.5u
meas tran i_max max icells from=5.5u to=6u
meas tran i_min min icells from=5.5u to=6u
* the code on the CODE pins (R6): the fused one, or the run is void
meas tran b4 find v(code4) at=5.9u
meas tran b3 find v(code3) at=5.9u
meas tran b2 find v(code2) at=5.9u
meas tran b1 find v(code1) at=5.9u
meas tran b0 find v(code0) at=5.9u
let vh = vddc/2
let code_used = 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
let code_fused = fcode
let i_cells_ma = 1e3 * i_late
* settle check: the late window's mean against the 0.5 us before it, and the
* late window's own peak to peak, in % of the current
let settle_pct = 100 * abs(i_late - i_early) / i_late
let ripple_pct = 100 * (i_max - i_min) / i_late
print i_cells_ma settle_pct ripple_pct code_used code_fused
if code_used ne code_fused
  echo "tempread: the CODE pins read $&code_used, not the fused $&code_fused"
  quit 1
end
.endc
.end
