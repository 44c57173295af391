DEVRA lshv block bench: toggling delay, levels, power-up and the R10 pull-down/pull-up ratio
.param vdd=1.2 vddh=3.3
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../../build/netlist/lshv.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* DUT toggling: in rises at 20 ns and falls at 120 ns, twice. Load: 0.15 pF on
* each output, the gate of the largest DAC switch (16 LSB cell) plus wiring.
Vin in 0 PULSE(0 {vdd} 20n 0.2n 0.2n 100n 200n)
X1 in out outb vdd vddh 0 lshv
Cl1 out 0 0.15p
Cl2 outb 0 0.15p

* Power-up: vddh ramps 0 -> vddh in 1 us with in held high (X4) and low (X5).
Vddr vddr 0 PWL(0 0 1u {vddh})
X4 vdd o4 ob4 vdd vddr 0 lshv
X5 0 o5 ob5 vdd vddr 0 lshv
Cl4 o4 0 0.15p
Cl5 o5 0 0.15p
Cl6 ob4 0 0.15p
Cl7 ob5 0 0.15p

* R10 contest, on the cell itself: out held at 0 (so the pull-up MP1 is fully on)
* and outb held at vddh/2. X2 has in = vdd (pull-down on), X3 has in = 0 (off):
* I_pullup = i(Vob3), I_pulldown = i(Vob3) - i(Vob2).
* They run from their own copy of the rail so that i(Vddh) is X1's alone.
Vddc vddc 0 {vddh}
X2 vdd o2 ob2 vdd vddc 0 lshv
Vo2 o2 0 0
Vob2 ob2 0 {vddh/2}
X3 0 o3 ob3 vdd vddc 0 lshv
Vo3 o3 0 0
Vob3 ob3 0 {vddh/2}

* R26 keeper MK alone: in = 0 (MN1 off), out held at vddh (MP1 off), outb at
* vddh/2: i(Vob8) = I_MK.
X8 0 o8 ob8 vdd vddc 0 lshv
Vo8 o8 0 {vddh}
Vob8 ob8 0 {vddh/2}

* R26: VCC unpowered. X9's vdd is a floating rail (the core's decoupling, 100 pF,
* and a 1 Mohm leak), its input a logic output on that rail (1 Mohm to it);
* vddh ramps from 0 as for X4/X5.
Cvf vccf 0 100p
Rvf vccf 0 1meg
Rin9 in9 vccf 1meg
X9 in9 o9 ob9 vccf vddr 0 lshv
Cl9 o9 0 0.15p
Cl10 ob9 0 0.15p

.control
set num_threads=1
save in out outb o4 ob4 o5 ob5 o9 ob9 vddh vdd i(vob2) i(vob3) i(vddh) i(vob8)
tran 0.5n 1.2u
* sentinels: a measure that fails leaves them and fails the checks below
let tr1 = -1
let tr2 = -1
let tf1 = -1
let tf2 = -1
let hvdd = vecmax(v(vdd)) / 2
let hvddh = vecmax(v(vddh)) / 2
let vh = 2 * hvddh
meas tran tr1 trig v(in) val=$&hvdd rise=1 targ v(out) val=$&hvddh rise=1
meas tran tr2 trig v(in) val=$&hvdd rise=1 targ v(outb) val=$&hvddh fall=1
meas tran tf1 trig v(in) val=$&hvdd fall=1 targ v(out) val=$&hvddh fall=1
meas tran tf2 trig v(in) val=$&hvdd fall=1 targ v(outb) val=$&hvddh rise=1
let tmin = tr1
let tmax = tr1
if tr2 < tmin
  let tmin = tr2
end
if tf1 < tmin
  let tmin = tf1
end
if tf2 < tmin
  let tmin = tf2
end
if tr2 > tmax
  let tmax = tr2
end
if tf1 > tmax
  let tmax = tf1
end
if tf2 > tmax
  let tmax = tf2
end
let delay_ns = 1e9 * tmax
* levels at the end of each half period (in = 0, 1, 0, 1)
meas tran a0 find v(out) at=19n
meas tran b0 find v(outb) at=19n
meas tran a1 find v(out) at=119n
meas tran b1 find v(outb) at=119n
meas tran a2 find v(out) at=219n
meas tran b2 find v(outb) at=219n
meas tran a3 find v(out) at=319n
meas tran b3 find v(outb) at=319n
let lo = 0.05 * vh
let hi = 0.95 * vh
let lshv_ok = 1
if a0 > lo
  let lshv_ok = 0
end
if b0 < hi
  let lshv_ok = 0
end
if a1 < hi
  let lshv_ok = 0
end
if b1 > lo
  let lshv_ok = 0
end
if a2 > lo
  let lshv_ok = 0
end
if b2 < hi
  let lshv_ok = 0
end
if a3 < hi
  let lshv_ok = 0
end
if b3 > lo
  let lshv_ok = 0
end
if tmin <= 0
  let lshv_ok = 0
end
* power-up: at 1.15 us vddr = vddh
meas tran r4 find v(o4) at=1.15u
meas tran rb4 find v(ob4) at=1.15u
meas tran r5 find v(o5) at=1.15u
meas tran rb5 find v(ob5) at=1.15u
let ramp_ok = 1
if r4 < hi
  let ramp_ok = 0
end
if rb4 > lo
  let ramp_ok = 0
end
if r5 > lo
  let ramp_ok = 0
end
if rb5 < hi
  let ramp_ok = 0
end
* contest currents; static vddh current of X1 with in = 1 (119 ns) and in = 0 (219 ns)
meas tran ib2 find i(vob2) at=119n
meas tran ib3 find i(vob3) at=119n
meas tran is1 find i(vddh) at=119n
meas tran is0 find i(vddh) at=219n
let i_vddh_na = -1e9 * is1
if -1e9 * is0 > i_vddh_na
  let i_vddh_na = -1e9 * is0
end
meas tran r9 find v(o9) at=1.15u
meas tran rb9 find v(ob9) at=1.15u
* the dump state (R26): outb high (iout switch off), out low; out floats once MP2
* is off (MN2 has no gate drive without VCC): 20 % of vddh keeps the dump switch on
let vccoff_ok = 1
if r9 > 0.2 * vh
  let vccoff_ok = 0
end
if rb9 < hi
  let vccoff_ok = 0
end
meas tran ik8 find i(vob8) at=119n
let i_keep = ik8
* MN1's pull-down over MK's pull-up alone: >= 10 wanted
let keep_ratio = (ib3 - ib2) / i_keep
let i_keep_na = 1e9 * i_keep
let i_pu = ib3
let i_pd = ib3 - ib2
* R10 wants >= 2; the pull-up is MP1 and MK together
let ratio_np = i_pd / i_pu
let i_pu_ua = 1e6 * i_pu
let i_pd_ua = 1e6 * i_pd
print delay_ns
print lshv_ok
print ramp_ok
print ratio_np
print i_pd_ua
print i_pu_ua
print i_vddh_na
print keep_ratio
print i_keep_na
print vccoff_ok
.endc
.end
