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
* vrs reads what leaves the vbias pin; rpull open in normal operation, 1 mohm
* to vpl (0 V, then -0.2 V) for the replica-off points
vrs vbc vbias 0
rpull vbc vpl 1e9
vpl vpl 0 0
xcore b1 b2 b3 b4 c1 c2 c3 c4 vbc vddh vdd 0 code4 code3 code2 code1 code0 half core
* starting guesses: without them the HBTs' self-heating sends the operating
* point to NaN at ss_hot and gmin and source stepping fail (design notes)
.nodeset v(vbias)=0.9 v(b1)=0.9 v(b2)=0.9 v(b3)=0.9 v(b4)=0.9

.control
set num_threads=1
* each op makes a plot of its own: values carried between them as variables.
* The normal points first: after a replica-off point, a normal one at ss_hot
* failed (self-heating, design notes)
op
let ic = -i(vtop)
* vbc: the core's vbias pin, the replica node and the DAC's output (RS removed)
let vw = v(vbc)
let vbias_v = v(vbias)
let irs_ma = i(vrs)*1000
set ic = $&ic
set vw = $&vw
echo "vbias_v = $&vbias_v"
echo "irs_ma = $&irs_ma"
let vv = v(vdd)
set vv = $&vv
alter vb3 dc = $vv
alter vb2 dc = $vv
alter vb1 dc = $vv
alter vb0 dc = $vv
alter vhf dc = $vv
op
let ic2 = -i(vtop)
let vw2 = v(vbc)
set ic2 = $&ic2
set vw2 = $&vw2
* code 31 with half, replica off: the vbias pin pulled to 0 and -0.2 V
alter rpull = 1e-3
op
let ia2 = i(vrs) + i(vpl)
let va2 = v(vbc)
set ia2 = $&ia2
set va2 = $&va2
alter vpl dc = -0.2
op
let ib2 = i(vrs) + i(vpl)
let vb2 = v(vbc)
let ratio_full = $ic2/($ia2 + (ib2 - $ia2)*($vw2 - $va2)/(vb2 - $va2))
set ratio_full = $&ratio_full
* code 16, replica off: the vbias pin at 0 and -0.2 V, where the replica HBTs conduct
* nothing and all of iout leaves at vbias (a point at +0.25 V let the replica
* take 1 % at ss_hot). I(vddh) is no measure of it: dacref and the
* lshv keepers draw there too.
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vhf dc = 0
alter vpl dc = 0
op
let ia = i(vrs) + i(vpl)
let va = v(vbc)
set ia = $&ia
set va = $&va
alter vpl dc = -0.2
op
let ib = i(vrs) + i(vpl)
let vb = v(vbc)
* iout at the working V(vbias), on the line through the two points (the DAC's
* output conductance: 0.01 %)
let iout = $ia + (ib - $ia)*($vw - $va)/(vb - $va)
let ratio = $ic/iout
let ic_ma = $ic*1000
let iout_ma = iout*1000
let ia_ma = $ia*1000
echo "ratio = $&ratio"
echo "ic_ma = $&ic_ma"
echo "iout_ma = $&iout_ma"
* iout with vbias at 0 V
echo "iout_low_ma = $&ia_ma"
echo "ratio_full = $ratio_full"
.endc
.end
