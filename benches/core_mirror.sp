DEVRA core mirror: the drawn core alone, four cells' collector current over the DAC's output current
* The core (signoff/core.toml: its extracted layout) in normal operation:
* rails {vdd} and {vddh}, code 16 as DC sources (code4 high, half off), the
* lines' bias view for the DC paths (bases through the base line and RTB to
* vbias, collectors through the collector line and choke from top = {vdd};
* RF ports on 50 ohm). vg is sunk by an ideal 0.253 mA, what dac5's former
* RREF drew at tt (4 LSB, xschem/dac5.sch), held at every corner as dacref
* will hold it (a reference that does not follow vddh).
* iout at code 16: every DAC unit draws whether steered or dumped, so the
* units' total is I(vddh) - I(vg); the steered share at code 16 is
* (23.25 + 16) / 54.75 of it (identical units at the same Vds by design; the
* cell nodes differ by about 80 mV, 0.02 % of a unit's current).
* ratio_full repeats the ratio at code 31 with half on, where every unit is
* steered and iout = I(vddh) - I(vg) exactly (a cross-check of the share).
* Prints: ratio ratio_full ic_ma iout_ma vbias_v
.include ../spice/lines_bias.sp
.param ivg=0.253m
vtop top 0 {vdd}
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
vb4 code4 0 {vdd}
vb3 code3 0 0
vb2 code2 0 0
vb1 code1 0 0
vb0 code0 0 0
vhf half 0 0
ivg vg 0 {ivg}
rin rfin 0 50
rout rfout 0 50
xl rfin rfout b1 b2 b3 b4 c1 c2 c3 c4 vbias top 0 lines
xcore b1 b2 b3 b4 c1 c2 c3 c4 vbias vddh vdd 0 code4 code3 code2 code1 code0 half vg core
* starting guesses: without them the HBTs' self-heating sends the operating
* point to NaN at ss_hot and gmin and source stepping fail (design notes)
.nodeset v(vbias)=0.9 v(b1)=0.9 v(b2)=0.9 v(b3)=0.9 v(b4)=0.9 v(vg)={vddh-1.2}

.control
set num_threads=1
op
let ic = -i(vtop)
let iu = -i(vddh) - 0.253e-3
let iout = iu*39.25/54.75
let ratio = ic/iout
let ic_ma = ic*1000
let iout_ma = iout*1000
let vbias_v = v(vbias)
echo "ratio = $&ratio"
echo "ic_ma = $&ic_ma"
echo "iout_ma = $&iout_ma"
echo "vbias_v = $&vbias_v"
let vv = v(vdd)
alter vb3 dc = $&vv
alter vb2 dc = $&vv
alter vb1 dc = $&vv
alter vb0 dc = $&vv
alter vhf dc = $&vv
op
let ratio_full = -i(vtop)/(-i(vddh) - 0.253e-3)
echo "ratio_full = $&ratio_full"
.endc
.end
