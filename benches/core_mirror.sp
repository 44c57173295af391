DEVRA core mirror: the drawn core alone, four cells' collector current over the DAC's output current
* The core (signoff/core.toml: its extracted layout) in normal operation:
* rails {vdd} and {vddh}, code 16 as DC sources (code4 high, half off), the
* lines' bias view for the DC paths (bases through the base line and RTB to
* vbias, collectors through the collector line and choke from top = {vdd};
* RF ports on 50 ohm). The DAC's reference is inside (dacref sinks vg).
* iout, the DAC's output into idac, is measured at the core's vbias pin
* with the replica off: the pin pulled to 0 V and to -0.2 V through rpull
* (1 mohm; 1 Gohm, open, in normal operation), so that idac sits about 0.28 V
* and 0.08 V above ground, where the replica HBTs conduct nothing and all of
* iout leaves at vbias (vrs and rpull). The straight line through the two
* gives iout at the working V(idac) of the normal operating point (the DAC's
* output conductance; its units are cascoded by their switches: 0.01 %).
* A second point at +0.25 V was tried first: at ss_hot the replica took 1 %
* there. On the schematic this iout equals the replica HBTs' emitter currents
* plus RS's to 0.03 %; the extracted netlist does not keep those HBTs' names.
* I(vddh) no longer gives iout: it holds dacref's own supply and the lshv
* keepers besides the units. idac is the core's net, labelled in the layout.
* ratio_full repeats the ratio at code 31 with half on.
* Prints: ratio ratio_full ic_ma iout_ma iout_low_ma (iout at V(idac) 0.28 V) vbias_v irs_ma (RS's share of iout)
.include ../spice/lines_bias.sp
vtop top 0 {vdd}
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
vb4 code4 0 {vdd}
vb3 code3 0 0
vb2 code2 0 0
vb1 code1 0 0
vb0 code0 0 0
vhf half 0 0
rin rfin 0 50
rout rfout 0 50
xl rfin rfout b1 b2 b3 b4 c1 c2 c3 c4 vbias top 0 lines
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
* The two normal operating points first (code 16, then code 31 with half),
* then those with the replica off, which start from anywhere (after a
* replica-off point, a normal one at ss_hot failed: self-heating, design notes)
op
let ic = -i(vtop)
let vw = v(xcore.idac)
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
let vw2 = v(xcore.idac)
set ic2 = $&ic2
set vw2 = $&vw2
* code 31 with half, replica off: iout at two V(idac) points (about 0.39 V and 0.19 V
* at tt on the schematic, the review's run)
alter rpull = 1e-3
op
let ia2 = i(vrs) + i(vpl)
let va2 = v(xcore.idac)
set ia2 = $&ia2
set va2 = $&va2
alter vpl dc = -0.2
op
let ib2 = i(vrs) + i(vpl)
let vb2 = v(xcore.idac)
let ratio_full = $ic2/($ia2 + (ib2 - $ia2)*($vw2 - $va2)/(vb2 - $va2))
set ratio_full = $&ratio_full
* code 16, replica off
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vhf dc = 0
alter vpl dc = 0
op
let ia = i(vrs) + i(vpl)
let va = v(xcore.idac)
set ia = $&ia
set va = $&va
alter vpl dc = -0.2
op
let ib = i(vrs) + i(vpl)
let vb = v(xcore.idac)
* iout at the working V(idac), on the line through the two points
let iout = $ia + (ib - $ia)*($vw - $va)/(vb - $va)
let ratio = $ic/iout
let ic_ma = $ic*1000
let iout_ma = iout*1000
let ia_ma = $ia*1000
echo "ratio = $&ratio"
echo "ic_ma = $&ic_ma"
echo "iout_ma = $&iout_ma"
echo "iout_low_ma = $&ia_ma"
echo "ratio_full = $ratio_full"
.endc
.end
