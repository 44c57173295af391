DEVRA model bench: the four gain cells' Y parameters at a code (run by benches/model.py)
* b1..b4 and c1..c4 are the eight ports (1..4 bases, 5..8 collectors), each
* behind a bias tee, so in Y every other pin is at AC ground with its DC bias.
.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0
.param rt_w=10u
.param rt_l=1.655u
.param r_cdc=1

.include at_code.inc
xrtb vbias bdc 0 rppd w={rt_w} l={rt_l} b=0 m=1
rcdc vcc cdc {r_cdc}
* base tees
lb1 bdc b1 1
lb2 bdc b2 1
lb3 bdc b3 1
lb4 bdc b4 1
cb1 pb1 b1 1
cb2 pb2 b2 1
cb3 pb3 b3 1
cb4 pb4 b4 1
vp1 pb1 0 dc 0 ac 1 portnum 1 z0 50
vp2 pb2 0 dc 0 ac 0 portnum 2 z0 50
vp3 pb3 0 dc 0 ac 0 portnum 3 z0 50
vp4 pb4 0 dc 0 ac 0 portnum 4 z0 50
* collector tees, with ammeters for the cells' DC current
vic1 cdc cd1 0
vic2 cdc cd2 0
vic3 cdc cd3 0
vic4 cdc cd4 0
lc1 cd1 c1 1
lc2 cd2 c2 1
lc3 cd3 c3 1
lc4 cd4 c4 1
cc1 pc1 c1 1
cc2 pc2 c2 1
cc3 pc3 c3 1
cc4 pc4 c4 1
vp5 pc1 0 dc 0 ac 0 portnum 5 z0 50
vp6 pc2 0 dc 0 ac 0 portnum 6 z0 50
vp7 pc3 0 dc 0 ac 0 portnum 7 z0 50
vp8 pc4 0 dc 0 ac 0 portnum 8 z0 50
vidac idac rep 0
xcore b1 b2 b3 b4 c1 c2 c3 c4 vbias vddh vcc 0 code4 code3 code2 code1 code0 half idac rep core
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
op
let icells = i(vic1) + i(vic2) + i(vic3) + i(vic4)
let i_cells_op_ma = icells*1000
let vc_op = v(c1)
let vb_op = v(b1)
echo "i_cells_op_ma = $&i_cells_op_ma"
echo "vc_op_v = $&vc_op"
echo "vb_op_v = $&vb_op"
sp lin 60 0.5G 30G
set wr_singlescale
wrdata cell.dat S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_1_7 S_1_8 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_2_7 S_2_8 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_3_7 S_3_8 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_4_7 S_4_8 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_5_7 S_5_8 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6 S_6_7 S_6_8 S_7_1 S_7_2 S_7_3 S_7_4 S_7_5 S_7_6 S_7_7 S_7_8 S_8_1 S_8_2 S_8_3 S_8_4 S_8_5 S_8_6 S_8_7 S_8_8
.endc
.end
