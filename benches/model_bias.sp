DEVRA model bench: the bias path at and beside a code, operating points (run by benches/model.py)
* The core as signoff gives it, in the lines' bias view. One node, sw, walks
* the code's five bits and VDDH together through the points beside the code
* in a DC sweep: sw 0 the code, 1 the code below, 2 the code above, 3 the
* code again, 4 VDDH 3.0 V, 5 VDDH 3.6 V, 6 the bench's own point again.
.include ../spice/lines_bias.sp
.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0
.param lo4=0
.param lo3=1
.param lo2=1
.param lo1=1
.param lo0=1
.param hi4=1
.param hi3=0
.param hi2=0
.param hi1=0
.param hi0=1
.param rt_w=10u
.param rt_l=1.655u
.param pad_w=6.465u
.param pad_l=6.465u
.param tcorner=27
.csparam tc0={tcorner}

vtop top 0 {vdd}
bvddh vddh 0 v=({vddh})+({3.0-vddh})*min(max(v(sw)-3,0),1)+0.6*min(max(v(sw)-4,0),1)+({vddh-3.6})*min(max(v(sw)-5,0),1)
vdd vdd 0 {vdd}
bb4 code4 0 v=({c4*vdd})+({(lo4-c4)*vdd})*min(max(v(sw),0),1)+({(hi4-lo4)*vdd})*min(max(v(sw)-1,0),1)+({(c4-hi4)*vdd})*min(max(v(sw)-2,0),1)
bb3 code3 0 v=({c3*vdd})+({(lo3-c3)*vdd})*min(max(v(sw),0),1)+({(hi3-lo3)*vdd})*min(max(v(sw)-1,0),1)+({(c3-hi3)*vdd})*min(max(v(sw)-2,0),1)
bb2 code2 0 v=({c2*vdd})+({(lo2-c2)*vdd})*min(max(v(sw),0),1)+({(hi2-lo2)*vdd})*min(max(v(sw)-1,0),1)+({(c2-hi2)*vdd})*min(max(v(sw)-2,0),1)
bb1 code1 0 v=({c1*vdd})+({(lo1-c1)*vdd})*min(max(v(sw),0),1)+({(hi1-lo1)*vdd})*min(max(v(sw)-1,0),1)+({(c1-hi1)*vdd})*min(max(v(sw)-2,0),1)
bb0 code0 0 v=({c0*vdd})+({(lo0-c0)*vdd})*min(max(v(sw),0),1)+({(hi0-lo0)*vdd})*min(max(v(sw)-1,0),1)+({(c0-hi0)*vdd})*min(max(v(sw)-2,0),1)
vhf half 0 0
vsw sw 0 0
rin rfin 0 50
rout rfout 0 50
xl rfin rfout b1 b2 b3 b4 c1 c2 c3 c4 vbias top 0 lines
vrs vbc vbias 0
iac 0 vbc dc 0 ac 1
* the DAC's output current at the code: a zero-volt ammeter from idac to rep
vidac idac rep 0
xcore b1 b2 b3 b4 c1 c2 c3 c4 vbc vddh vdd 0 code4 code3 code2 code1 code0 half idac rep core
* the sense block in a window (header off), for its low clamp
vten trim_en 0 {vdd}
xs vdd stop trim_en cmpp cmpn 0 sense
vstop stop 0 {vdd-0.5}    $ the low clamp at Vgs 0.5 V, then 0.65 V
.csparam vcl1={vdd-0.5}
.csparam vcl2={vdd-0.65}
* the kit's termination and pad at this corner
vrt rtp 0 0.1
xrt rtp 0 0 rppd w={rt_w} l={rt_l} b=0 m=1
vpad cpp 0 dc 0 ac 1
xpad cpp 0 cap_cmim w={pad_w} l={pad_l} m=1
* starting guesses: the HBTs' self-heating from a zero start (design notes)
.nodeset v(vbias)=0.9 v(b1)=0.9 v(b2)=0.9 v(b3)=0.9 v(b4)=0.9

.control
set num_threads=1
* the operating point starts at gmin stepping, without the plain Newton
* iteration from zero first: that iteration sent the HBTs' self-heating to NaN
* and left gmin and source stepping nowhere to start (the buffered replica of
* R31, runs VB7, FO1); a point that the stepping misses is sought by a
* transient with the supplies ramped over 10 us (ngspice's transient op)
optran 0 1 1 10n 20u 10u
* Each analysis is a plot of its own: values carried between them as
* variables. Only the bench's own point (its code, VDDH and temperature) is
* taken by op, from zero and the nodesets (the first op, and after `reset`) or
* from its own solution; every other point is the end of a DC sweep that
* walks there from it, each step a Newton solve started from the last, and
* is read only when the sweep is seen to have got there. An op at the other
* point itself (a fresh Newton start, from zero or from a solution beside it)
* lost its operating point to the HBTs' self-heating in some process samples:
* at code 15, at VDDH 3.0 V, at 85 C even from a solution at 77 C, with the
* replica off (design notes, run TY3).
op
let x = -i(vtop)*1000
echo "i_code_ma = $&x"
set icode = $&x
let x = i(vstop)*1000
echo "icl_050_ma = $&x"
let x = -0.1/i(vrt)
echo "rt_ohm = $&x"
let x = v(c1)
echo "vc_bias_v = $&x"
* the DAC's output current, read at idac in normal operation (R31: the replica's
* collectors are the buffer's input, no longer the vbias pin)
let x = i(vidac)*1000
echo "iout_ma = $&x"
* the replica node's own impedance at the code (the model's r_vbias + s
* l_vbias, which with Cdec and C_VB terminates the base line below the board
* capacitor's corner): 1 A of AC into vbc, less what flows on through vrs into
* the lines (Cdec, C_VB, RTB), at 100 kHz (R), 20 and 200 MHz (L, and the
* fit's check); benches/model.py fits R + sL to these
ac lin 1 100k 100k
let z = v(vbc)/(1 - i(vrs))
let x = real(z)
echo "zvb_100k_re_ohm = $&x"
let x = imag(z)
echo "zvb_100k_im_ohm = $&x"
ac lin 1 20meg 20meg
let z = v(vbc)/(1 - i(vrs))
let x = real(z)
echo "zvb_20m_re_ohm = $&x"
let x = imag(z)
echo "zvb_20m_im_ohm = $&x"
ac lin 1 200meg 200meg
let z = v(vbc)/(1 - i(vrs))
let x = real(z)
echo "zvb_200m_re_ohm = $&x"
let x = imag(z)
echo "zvb_200m_im_ohm = $&x"
* the low clamp at Vgs 0.65 V (the sense block alone moves) and the pad's
* capacitance
dc vstop $&vcl1 $&vcl2 -0.015
let k = length(v(vdd)) - 1
if abs(v(stop)[k] - vcl2) < 1e-6
  let x = i(vstop)[k]*1000
  echo "icl_065_ma = $&x"
end
ac lin 1 10G 10G
let x = imag(-i(vpad))/(2*pi*10e9)
echo "cpad_f = $&x"
* the codes beside it and VDDH's ends, sw 0 to 6 in steps of 0.1. Where the
* five level shifters flip, a step takes more Newton iterations than a sweep
* step's 50, after which ngspice falls back to a fresh op at that step, which
* lost some process samples (run TY3): itl2 is raised for this sweep only (it
* also bounds each gmin step of an op, which it would slow)
option itl2=1000
dc vsw 0 6 0.1
option itl2=50
let k = length(v(vdd)) - 1
if abs(v(sw)[10] - 1) < 1e-6 & abs(v(sw)[20] - 2) < 1e-6 & abs(v(sw)[40] - 4) < 1e-6 & abs(v(sw)[50] - 5) < 1e-6 & abs(v(sw)[k] - 6) < 1e-6
  let x = -i(vtop)[10]*1000
  echo "i_lo_ma = $&x"
  let x = -i(vtop)[20]*1000
  echo "i_hi_ma = $&x"
  let x = -i(vtop)[40]*1000
  echo "i_vddh30_ma = $&x"
  let x = -i(vtop)[50]*1000
  echo "i_vddh36_ma = $&x"
end
* the temperature fit's points, each walked from the bench's own temperature
* after `reset` (ten steps; the bench's own temperature is the op above)
let b = -40
if tc0 = b
  echo "i_tm40_ma = $icode"
else
  reset
  set to = $&b
  let st = (b - tc0)/10
  dc temp $&tc0 $&b $&st
  let k = length(v(vdd)) - 1
  if abs("temp-sweep"[k] - $to) < 1e-6
    let x = -i(vtop)[k]*1000
    echo "i_tm40_ma = $&x"
  end
end
let b = 27
if tc0 = b
  echo "i_t27_ma = $icode"
else
  reset
  set to = $&b
  let st = (b - tc0)/10
  dc temp $&tc0 $&b $&st
  let k = length(v(vdd)) - 1
  if abs("temp-sweep"[k] - $to) < 1e-6
    let x = -i(vtop)[k]*1000
    echo "i_t27_ma = $&x"
  end
end
let b = 85
if tc0 = b
  echo "i_t85_ma = $icode"
else
  reset
  set to = $&b
  let st = (b - tc0)/10
  dc temp $&tc0 $&b $&st
  let k = length(v(vdd)) - 1
  if abs("temp-sweep"[k] - $to) < 1e-6
    let x = -i(vtop)[k]*1000
    echo "i_t85_ma = $&x"
  end
end
.endc
.end
