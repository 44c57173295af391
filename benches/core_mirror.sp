DEVRA core mirror: the drawn core alone, four cells' collector current over the DAC's output current
.include ../spice/lines_bias.sp
vtop top 0 {vdd}
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
* code 16; code 31 with half later by alter
vb4 code4 0 {vdd}
vb3 code3 0 0
vb2 code2 0 0
vb1 code1 0 0
vb0 code0 0 0
vhf half 0 0
rin rfin 0 50
rout rfout 0 50
* the lines' bias view: the bases' and collectors' DC paths
xl rfin rfout b1 b2 b3 b4 c1 c2 c3 c4 vbias top 0 lines
* vidac reads the DAC's output current on its way from the core's idac pin to
* its rep pin (the replica's collectors, the vbias buffer's input; R31): the
* two pins are one net in devra_analog.sp, joined there by the same ammeter
vidac idac rep 0
xcore b1 b2 b3 b4 c1 c2 c3 c4 vbias vddh vdd 0 code4 code3 code2 code1 code0 half idac rep core
* starting guesses: without them the HBTs' self-heating sends the operating
* point to NaN at ss_hot and gmin and source stepping fail (design notes)
* no starting guesses: with the buffered replica (R31) nodesets on vbias and
* the bases sent the first Newton step to NaN (the HBTs' self-heating) where a
* plain start converged (run VB7)

.control
set num_threads=1
* the operating point starts at gmin stepping, without the plain Newton
* iteration from zero first: that iteration sent the HBTs' self-heating to NaN
* and left gmin and source stepping nowhere to start (the buffered replica of
* R31, runs VB7, FO1); a point that the stepping misses is sought by a
* transient with the supplies ramped over 10 us (ngspice's transient op)
optran 0 1 1 10n 20u 10u
op
let ic = -i(vtop)
let iout = i(vidac)
let ratio = ic/iout
let ic_ma = ic*1000
let iout_ma = iout*1000
let vbias_v = v(vbias)
let vrep_v = v(rep)
echo "ratio = $&ratio"
echo "ic_ma = $&ic_ma"
echo "iout_ma = $&iout_ma"
echo "vbias_v = $&vbias_v"
* rep, the DAC's output node: one Vbe over vbias (the DAC's compliance)
echo "vrep_v = $&vrep_v"
* code 31 with half: the mirror at the DAC's full scale (printed, no row). A
* DC sweep of the bits from the code-16 solution lost it (all zero, run VB7);
* a second op is kept only if the DAC gives more than at code 16
let vv = v(vdd)
set vv = $&vv
set iout16 = $&iout
alter vb3 dc = $vv
alter vb2 dc = $vv
alter vb1 dc = $vv
alter vb0 dc = $vv
alter vhf dc = $vv
op
let iful = i(vidac)
if iful > 1.2*$iout16
  let x = -i(vtop)/iful
  echo "ratio_full = $&x"
  let x = v(rep)
  echo "vrep_full_v = $&x"
else
  echo "note: the full-scale operating point was not found (DAC $&iful A)"
end
.endc
.end
