DEVRA comparator block bench: +-2 mV decisions at 10 MHz, three input common modes
.param vdd=1.2 vddh=3.3
.param dv=2m
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../build/netlist/comparator.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
* inp - inn = -2, +2, -2, +2, -2 mV in cycles 0..4, changed while clk is low
Vd d 0 PWL(0 {-dv} 110n {-dv} 110.2n {dv} 210n {dv} 210.2n {-dv} 310n {-dv} 310.2n {dv} 410n {dv} 410.2n {-dv})
Bp1 inp1 0 V = 1.19 + v(d)/2
Bn1 inn1 0 V = 1.19 - v(d)/2
Bp2 inp2 0 V = 1.05 + v(d)/2
Bn2 inn2 0 V = 1.05 - v(d)/2
Bp3 inp3 0 V = 1.32 + v(d)/2
Bn3 inn3 0 V = 1.32 - v(d)/2
* loads: a flip-flop input and wiring on each output
X1 inp1 inn1 clk op1 on1 vdd 0 comparator
X2 inp2 inn2 clk op2 on2 vdd 0 comparator
X3 inp3 inn3 clk op3 on3 vdd 0 comparator
C1 op1 0 10f
C2 on1 0 10f
C3 op2 0 10f
C4 on2 0 10f
C5 op3 0 10f
C6 on3 0 10f

.control
set num_threads=1
save clk d op1 on1 op2 on2 op3 on3 i(vdd)
tran 0.5n 550n
let vv = vecmax(v(clk))
let hv = vv / 2
let lo = 0.1 * vv
let hi = 0.9 * vv
* expected outp in cycles 0..4: 0 1 0 1 0; cmp_ok: X1 right, within 10 % of the
* rails, at the end of each evaluate and precharge phase; cmp_cm_ok: X2 and X3
let cmp_ok = 1
let cmp_cm_ok = 1
let k = 0
repeat 5
  let te = 99n + 100n * k
  let tp = 149n + 100n * k
  let want = k - 2 * floor(k / 2 + 0.01)
  let e1 = -1
  let e2 = -1
  let e3 = -1
  let e4 = -1
  meas tran e1 find v(op1) at=$&te
  meas tran e2 find v(on1) at=$&te
  meas tran e3 find v(op1) at=$&tp
  meas tran e4 find v(on1) at=$&tp
  if want > 0.5
    if e1 < hi or e3 < hi or e2 > lo or e4 > lo or e2 < 0 or e4 < 0
      let cmp_ok = 0
    end
  else
    if e1 > lo or e3 > lo or e2 < hi or e4 < hi or e1 < 0 or e3 < 0
      let cmp_ok = 0
    end
  end
  let e1 = -1
  let e2 = -1
  let e3 = -1
  let e4 = -1
  meas tran e1 find v(op2) at=$&tp
  meas tran e2 find v(on2) at=$&tp
  meas tran e3 find v(op3) at=$&tp
  meas tran e4 find v(on3) at=$&tp
  if want > 0.5
    if e1 < hi or e3 < hi or e2 > lo or e4 > lo or e2 < 0 or e4 < 0
      let cmp_cm_ok = 0
    end
  else
    if e1 > lo or e3 > lo or e2 < hi or e4 < hi or e1 < 0 or e3 < 0
      let cmp_cm_ok = 0
    end
  end
  let k = k + 1
end
* resolve times, cycles 1..4: clk through vdd/2 (150.1, 250.1, ... ns) to outp or
* outn through vdd/2 (they flip every cycle)
let tres = -1
let tmax = -1
let tbad = 0
foreach dut 1 2 3
  let r1 = 0
  let r2 = 0
  let r3 = 0
  let r4 = 0
  meas tran r1 when v(op$dut)=$&hv rise=1 from=140n
  meas tran r2 when v(on$dut)=$&hv rise=1 from=240n
  meas tran r3 when v(op$dut)=$&hv rise=1 from=340n
  meas tran r4 when v(on$dut)=$&hv rise=1 from=440n
  let r1 = r1 - 150.1n
  let r2 = r2 - 250.1n
  let r3 = r3 - 350.1n
  let r4 = r4 - 450.1n
  let rm = r1
  if r2 > rm
    let rm = r2
  end
  if r3 > rm
    let rm = r3
  end
  if r4 > rm
    let rm = r4
  end
  if r1 <= 0 or r2 <= 0 or r3 <= 0 or r4 <= 0 or rm > 45n
    let tbad = 1
  end
  if $dut = 1
    let tres = rm
  end
  if rm > tmax
    let tmax = rm
  end
end
if tbad > 0
  let cmp_ok = 0
end
let t_resolve_ns = 1e9 * tres
let t_resolve_max_ns = 1e9 * tmax
* idle current: end of a precharge phase and end of an evaluate phase (resolved)
meas tran ia find i(vdd) at=349n
meas tran ib find i(vdd) at=399n
let i_idle_na = 1e9 * abs(ia) / 3
if abs(ib) > abs(ia)
  let i_idle_na = 1e9 * abs(ib) / 3
end
meas tran iq integ i(vdd) from=50n to=550n
let i_avg_ua = 1e6 * abs(iq) / 500n / 3
print cmp_ok
print cmp_cm_ok
print t_resolve_ns
print t_resolve_max_ns
print i_idle_na
print i_avg_ua
.endc
.end
