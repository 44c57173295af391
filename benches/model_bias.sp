DEVRA model bench: the bias path at and beside a code, operating points (run by benches/model.py)
* The core as signoff gives it, in the lines' bias view, the code as DC sources.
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
.csparam k4={c4*vdd}
.csparam k3={c3*vdd}
.csparam k2={c2*vdd}
.csparam k1={c1*vdd}
.csparam k0={c0*vdd}
.csparam l4={lo4*vdd}
.csparam l3={lo3*vdd}
.csparam l2={lo2*vdd}
.csparam l1={lo1*vdd}
.csparam l0={lo0*vdd}
.csparam h4={hi4*vdd}
.csparam h3={hi3*vdd}
.csparam h2={hi2*vdd}
.csparam h1={hi1*vdd}
.csparam h0={hi0*vdd}
.csparam vddh0={vddh}

vtop top 0 {vdd}
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
vb4 code4 0 {c4*vdd}
vb3 code3 0 {c3*vdd}
vb2 code2 0 {c2*vdd}
vb1 code1 0 {c1*vdd}
vb0 code0 0 {c0*vdd}
vhf half 0 0
rin rfin 0 50
rout rfout 0 50
xl rfin rfout b1 b2 b3 b4 c1 c2 c3 c4 vbias top 0 lines
vrs vbc vbias 0
iac 0 vbc dc 0 ac 1
rpull vbc vpl 1e9
vpl vpl 0 0
xcore b1 b2 b3 b4 c1 c2 c3 c4 vbc vddh vdd 0 code4 code3 code2 code1 code0 half core
* the sense block in a window (header off), for its low clamp
vten trim_en 0 {vdd}
xs vdd stop trim_en cmpp cmpn 0 sense
vstop stop 0 {vdd-0.5}    $ the low clamp at Vgs 0.5 V, then 0.65 V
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
* each op is a plot of its own: values carried between them as variables;
* normal operating points first, the replica-off ones last (design notes)
op
let x = -i(vtop)*1000
echo "i_code_ma = $&x"
let x = v(vbc)
set vw = $&x
let x = i(vstop)*1000
echo "icl_050_ma = $&x"
let x = -0.1/i(vrt)
echo "rt_ohm = $&x"
let x = v(c1)
echo "vc_bias_v = $&x"
* the replica node's resistance at the code (the model's r_vbias, which sets
* the base line's termination below the board capacitor's corner): 1 A of AC
* at 1 kHz into vbc, less what flows on through vrs into the lines
ac lin 1 1k 1k
let x = real(v(vbc)/(1 - i(vrs)))
echo "r_vbias_ohm = $&x"
alter vb4 dc = $&l4
alter vb3 dc = $&l3
alter vb2 dc = $&l2
alter vb1 dc = $&l1
alter vb0 dc = $&l0
op
let x = -i(vtop)*1000
echo "i_lo_ma = $&x"
alter vb4 dc = $&h4
alter vb3 dc = $&h3
alter vb2 dc = $&h2
alter vb1 dc = $&h1
alter vb0 dc = $&h0
op
let x = -i(vtop)*1000
echo "i_hi_ma = $&x"
alter vb4 dc = $&k4
alter vb3 dc = $&k3
alter vb2 dc = $&k2
alter vb1 dc = $&k1
alter vb0 dc = $&k0
alter vddh dc = 3.0
op
let x = -i(vtop)*1000
echo "i_vddh30_ma = $&x"
alter vddh dc = 3.6
op
let x = -i(vtop)*1000
echo "i_vddh36_ma = $&x"
alter vddh dc = $&vddh0
option temp=-40
op
let x = -i(vtop)*1000
echo "i_tm40_ma = $&x"
option temp=27
op
let x = -i(vtop)*1000
echo "i_t27_ma = $&x"
option temp=85
op
let x = -i(vtop)*1000
echo "i_t85_ma = $&x"
option temp=$&tc0
* the replica off: iout at two V(vbias) points, the line through them at the
* working V(vbias), as in the core mirror bench
alter rpull = 1e-3
op
let ia = i(vrs) + i(vpl)
let va = v(vbc)
set ia = $&ia
set va = $&va
alter vpl dc = -0.2
op
let ib = i(vrs) + i(vpl)
let vb = v(vbc)
let iout = $ia + (ib - $ia)*($vw - $va)/(vb - $va)
let x = iout*1000
echo "iout_ma = $&x"
alter vstop dc = $&vcl2
op
let x = i(vstop)*1000
echo "icl_065_ma = $&x"
ac lin 1 10G 10G
let x = imag(-i(vpad))/(2*pi*10e9)
echo "cpad_f = $&x"
.endc
.end
