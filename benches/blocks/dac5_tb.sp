DEVRA dac5 block bench: iout at all 32 codes, with and without half, into a 1.0 V node
.param vdd=1.2 vddh=3.3
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/dac5.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
* ncode 0..63: bits 0..4 are the code, bit 5 is half. Swept in .dc; in the
* transient it steps from code 15 to code 16 (the major carry) at 20 ns.
Vcode ncode 0 DC 0 PWL(0 15 20n 15 20.2n 16)
Bc0 code0 0 V = {vdd} * (floor((v(ncode)+0.01)/1) - 2*floor((v(ncode)+0.01)/2))
Bc1 code1 0 V = {vdd} * (floor((v(ncode)+0.01)/2) - 2*floor((v(ncode)+0.01)/4))
Bc2 code2 0 V = {vdd} * (floor((v(ncode)+0.01)/4) - 2*floor((v(ncode)+0.01)/8))
Bc3 code3 0 V = {vdd} * (floor((v(ncode)+0.01)/8) - 2*floor((v(ncode)+0.01)/16))
Bc4 code4 0 V = {vdd} * (floor((v(ncode)+0.01)/16) - 2*floor((v(ncode)+0.01)/32))
Bh half 0 V = {vdd} * (floor((v(ncode)+0.01)/32) - 2*floor((v(ncode)+0.01)/64))
* iout into the replica's node (0.9..1.15 V over corners)
Vout iout 0 1.0
* the gate reference: an ideal sink of dacref's tt current (279.6 uA, dacref_tb);
* the DAC with dacref itself is benches/blocks/dacref_tb.sp
Iref vg 0 279.6u
Xdac vddh vdd 0 code4 code3 code2 code1 code0 half iout vg dac5

* R26: VDDH up before VCC. Xoff's vdd is a floating rail (the core's decoupling,
* 100 pF, and a 1 Mohm leak), every code input a logic 1 on that rail (1 Mohm to
* it: code 31 with half, the most the cells could source); vddh ramps from 0 in
* 1 us on its own source, so i(Vddh) stays Xdac's. The reference sink follows the
* ramp (dacref comes up with vddh). iout goes into 0 V: the dead replica, and
* the most drain-source voltage on the off iout switches.
Vddr vddr 0 PWL(0 0 1u {vddh})
Cvf vccf 0 100p
Rvf vccf 0 1meg
Rc4 c4f vccf 1meg
Rc3 c3f vccf 1meg
Rc2 c2f vccf 1meg
Rc1 c1f vccf 1meg
Rc0 c0f vccf 1meg
Rch chf vccf 1meg
Iref2 vgf 0 PWL(0 0 1u 279.6u)
Voff ioff 0 0
Xoff vddr vccf 0 c4f c3f c2f c1f c0f chf ioff vgf dac5

.control
set num_threads=1
* --- static: codes 0..31 with half = 0 (points 0..31), then with half = 1 (32..63)
dc vcode 0 63 1
let vh = vecmax(v(vddh))
let lo = 0.1 * vh
let hi = 0.9 * vh
let x = v(ncode)
let b0 = floor(x/1 + 0.01) - 2*floor(x/2 + 0.01)
let b1 = floor(x/2 + 0.01) - 2*floor(x/4 + 0.01)
let b2 = floor(x/4 + 0.01) - 2*floor(x/8 + 0.01)
let b3 = floor(x/8 + 0.01) - 2*floor(x/16 + 0.01)
let b4 = floor(x/16 + 0.01) - 2*floor(x/32 + 0.01)
let bh = floor(x/32 + 0.01) - 2*floor(x/64 + 0.01)
* bad > 0 when any gate is wrong: a gate is wrong when its bit is 1 and it is above lo, or its bit is 0 and it is below hi
let bad = vecmax(b0 * (v(xdac.sw0) gt lo) + (1 - b0) * (v(xdac.sw0) lt hi))
let bad = bad + vecmax(b1 * (v(xdac.sw1) gt lo) + (1 - b1) * (v(xdac.sw1) lt hi))
let bad = bad + vecmax(b2 * (v(xdac.sw2) gt lo) + (1 - b2) * (v(xdac.sw2) lt hi))
let bad = bad + vecmax(b3 * (v(xdac.sw3) gt lo) + (1 - b3) * (v(xdac.sw3) lt hi))
let bad = bad + vecmax(b4 * (v(xdac.sw4) gt lo) + (1 - b4) * (v(xdac.sw4) lt hi))
let bad = bad + vecmax(bh * (v(xdac.swh) gt lo) + (1 - bh) * (v(xdac.swh) lt hi))
let gates_ok = 1
if bad > 0
  let gates_ok = 0
end
let ia = i(vout)
let iv = -i(vddh)
let i0 = ia[0,31]
let i1 = ia[32,63]
let i16 = i0[16]
let lsb = (i0[31] - i0[0]) / 31
let st = i0[1,31] - i0[0,30]
let i_code0_ma = 1e3 * i0[0]
let i_code16_ma = 1e3 * i16
let i_code31_ma = 1e3 * i0[31]
let step_min_pct = 100 * vecmin(st) / i16
let step_max_pct = 100 * vecmax(st) / i16
let dnl_max_lsb = vecmax(abs(st / lsb - 1))
let range_lo_pct = 100 * i0[0] / i16
let range_hi_pct = 100 * i0[31] / i16
let hs = (i1 - i0) / lsb
let half_min_lsb = vecmin(hs)
let half_max_lsb = vecmax(hs)
* with every cell on iout (code 31 with half) the rest of vddh's current is the reference
let i_ref_ma = 1e3 * (iv[63] - ia[63])
let i_vddh_ma = 1e3 * iv[16]
* the code, as a real number, that gives 2.5 mA: the DAC's own share of the untrimmed spread
let code_2p5ma = 2.5e-3 / (i16 / 39.25) - 23.25
print i_code0_ma
print i_code16_ma
print i_code31_ma
print step_min_pct
print step_max_pct
print dnl_max_lsb
print range_lo_pct
print range_hi_pct
print half_min_lsb
print half_max_lsb
print gates_ok
print code_2p5ma
print i_ref_ma
print i_vddh_ma
set tol = "$&lsb"
set i16v = "$&i16"
* --- output compliance at code 31 (half = 0): iout node at 0.9, 1.0 and 1.15 V
alter vcode dc = 31
dc vout 0.9 1.15 0.05
let ic = i(vout)
let compl_pct = 100 * (ic[0] - ic[5]) / ic[2]
print compl_pct
* --- settling of the code 15 -> 16 step (the major carry) into the ideal node
save i(vout)
tran 0.1n 150n
let tlast = -1
meas tran ifin find i(vout) at=150n
* until iout stays within 0.1 LSB; settle_ok 0 when the measure did not run
let dev = abs(i(vout) - ifin) - 0.1 * $tol
meas tran tlast when dev=0 cross=last
let t_settle_ns = 1e9 * (tlast - 20.1n)
let settle_ok = 1
if tlast < 20.1n
  let settle_ok = 0
end
print t_settle_ns
print settle_ok
* --- R26: VCC unpowered, vddh ramped (Xoff); the code-16 figure is i16 above
save i(voff)
tran 1n 1.2u
let io = abs(i(voff))
* the largest |iout| up to 1.2 us, in % of code 16
let i_vccoff_pct = 100 * vecmax(io) / $i16v
let vccoff_ok = 0
if length(io) > 100
  if i_vccoff_pct < 1
    let vccoff_ok = 1
  end
end
print i_vccoff_pct
print vccoff_ok
.endc
.end
