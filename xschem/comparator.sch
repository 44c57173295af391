v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA comparator: sg13_lv StrongARM latch with an NMOS input pair and an SR latch of two NANDs.} -700 -400 0 0 0.3 0.3 {}
T {MP7..MP10: precharge, 1/0.13 um: ap, an, xp, xn back at vdd within the 50 ns clk-low phase.} -155 -530 0 0 0.2 0.2 {}
T {MP5/MP6: 16/0.5 um, ng = 4: strong, so the winning node dips only to 0.56..0.80 V over corners
before it is pulled back; their mismatch reaches the input at 0.6x (0.7 mV).} 245 -530 0 0 0.2 0.2 {}
T {MP6: same as MP5.} 745 -530 0 0 0.2 0.2 {}
T {MP8: same as MP7.} 1145 -530 0 0 0.2 0.2 {}
T {MN3/MN4: 32/1 um, ng = 8: near vdd their Vth mismatch reaches the input at 1.4x (2 mV on MN3
moved the threshold 2.75 mV), so they get the area: 0.69 mV a device, 1.3 mV at the input.
Offset over 20 fixed-seed samples (tt, 1.19 V): sigma 1.36 mV, -2.5..+3.0 mV.} 245 -280 0 0 0.2 0.2 {}
T {MN4: same as MN3.} 745 -280 0 0 0.2 0.2 {}
T {MP9: precharges xp, same as MP7.} -155 -280 0 0 0.2 0.2 {}
T {MP10: precharges xn, same as MP7.} 1145 -280 0 0 0.2 0.2 {}
T {MN1/MN2: input pair 6/6 um: 0.65 mV a device, 0.92 mV for the pair (AVT 3.9 mV um,
sg13g2_lv_nmos_delvto_mm). W/L = 1 so that the pair, not the latch, limits the current: at its
common mode (1.05..1.32 V, near vdd) the pair is close to triode when MN3/MN4 turn on.} 245 -30 0 0 0.2 0.2 {}
T {MN2: same as MN1, its matched partner.} 745 -30 0 0 0.2 0.2 {}
T {MN0: tail 1/0.5 um, weak on purpose: about 16 uA mean at 10 MHz; +-2 mV resolves
in 7.6 ns at tt, inside the 50 ns evaluate phase (clk high).} 495 220 0 0 0.2 0.2 {}
T {MP15/MN15, MP17/MN17: first inverters, low threshold (PMOS 0.5/0.5 um, NMOS 1/0.13 um):
they switch only when ap or an falls well below the winning node's dip, and load ap and an alike.
With the NANDs on ap/an directly both sides tripped and the decision followed the latch state,
not a 2 mV input.} 1545 -530 0 0 0.2 0.2 {}
T {MN15: low-threshold inverter, see MP15.} 1545 -280 0 0 0.2 0.2 {}
T {MP16/MN16, MP18/MN18: second inverters 1/0.13 and 0.5/0.13 um: the polarity back
for the NAND latch (active-low set).} 1845 -530 0 0 0.2 0.2 {}
T {MN16: second buffer inverter, half the width of MP16.} 1845 -280 0 0 0.2 0.2 {}
T {MP17: first buffer inverter of an, as MP15.} 1545 70 0 0 0.2 0.2 {}
T {MN17: as MN15.} 1545 320 0 0 0.2 0.2 {}
T {MP18: as MP16.} 1845 70 0 0 0.2 0.2 {}
T {MN18: as MN16.} 1845 320 0 0 0.2 0.2 {}
T {MP11..MP14, MN11..MN14: SR latch of two NANDs, 1/0.13 um: holds outp/outn while clk is low;
outp = 1 when inp > inn; each output drives a flip-flop input.} 2345 -530 0 0 0.2 0.2 {}
T {MP12: NAND of outp, as MP11.} 2645 -530 0 0 0.2 0.2 {}
T {MN11: NAND of outp, series pair with MN12.} 2345 -280 0 0 0.2 0.2 {}
T {MN12: as MN11.} 2345 -30 0 0 0.2 0.2 {}
T {MP13: NAND of outn, as MP11.} 3145 -530 0 0 0.2 0.2 {}
T {MP14: as MP11.} 3445 -530 0 0 0.2 0.2 {}
T {MN13: NAND of outn, as MN11.} 3145 -280 0 0 0.2 0.2 {}
T {MN14: as MN11.} 3145 -30 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -700 -160 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -700 -120 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -700 -80 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -700 -40 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -700 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=MP7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MP5
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MP6
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MP8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MN3
l=1u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=MN4
l=1u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=MP9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=MP10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1
l=6u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN2
l=6u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 250 0 0 {name=MN0
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MP15
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=MN15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MP16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MN16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP17
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=MN17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MP18
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=MN18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=MP11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -500 0 0 {name=MP12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -250 0 0 {name=MN11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MN12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -500 0 0 {name=MP13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -500 0 0 {name=MP14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -250 0 0 {name=MN13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=MN14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l1 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -220 -500 0 1 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l5 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 -500 0 1 {name=l6 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l9 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l10 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -470 0 0 {name=l13 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1080 -500 0 1 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l17 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 -250 0 1 {name=l18 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l19 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l21 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l22 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l23 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l25 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -220 -250 0 1 {name=l26 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 -280 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l29 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1080 -250 0 1 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l33 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 0 0 1 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l37 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 680 0 0 1 {name=l38 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 30 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 220 0 0 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 430 250 0 1 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 470 280 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 250 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l45 sig_type=std_logic lab=apb}
C {devices/lab_pin.sym} 1480 -500 0 1 {name=l46 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l49 sig_type=std_logic lab=apb}
C {devices/lab_pin.sym} 1480 -250 0 1 {name=l50 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l53 sig_type=std_logic lab=apd}
C {devices/lab_pin.sym} 1780 -500 0 1 {name=l54 sig_type=std_logic lab=apb}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -500 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l57 sig_type=std_logic lab=apd}
C {devices/lab_pin.sym} 1780 -250 0 1 {name=l58 sig_type=std_logic lab=apb}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l61 sig_type=std_logic lab=anb}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l62 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l65 sig_type=std_logic lab=anb}
C {devices/lab_pin.sym} 1480 350 0 1 {name=l66 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l69 sig_type=std_logic lab=and}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l70 sig_type=std_logic lab=anb}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l73 sig_type=std_logic lab=and}
C {devices/lab_pin.sym} 1780 350 0 1 {name=l74 sig_type=std_logic lab=anb}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -470 0 0 {name=l77 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2280 -500 0 1 {name=l78 sig_type=std_logic lab=apd}
C {devices/lab_pin.sym} 2320 -530 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -500 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -470 0 0 {name=l81 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2580 -500 0 1 {name=l82 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2620 -530 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -500 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -280 0 0 {name=l85 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2280 -250 0 1 {name=l86 sig_type=std_logic lab=apd}
C {devices/lab_pin.sym} 2320 -220 0 0 {name=l87 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2320 -250 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l89 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l90 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -470 0 0 {name=l93 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3080 -500 0 1 {name=l94 sig_type=std_logic lab=and}
C {devices/lab_pin.sym} 3120 -530 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -500 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -470 0 0 {name=l97 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3380 -500 0 1 {name=l98 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3420 -530 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -500 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -280 0 0 {name=l101 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3080 -250 0 1 {name=l102 sig_type=std_logic lab=and}
C {devices/lab_pin.sym} 3120 -220 0 0 {name=l103 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3120 -250 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l105 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3080 0 0 1 {name=l106 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l108 sig_type=std_logic lab=vss}
T {CW_*: estimated wire capacitance (R16): 1 fF a device terminal on the net, plus 10 fF
on a port net for its route; none on supplies. Removed once this block is drawn.} -400 580 0 0 0.25 0.25 {}
C {devices/capa.sym} -400 700 0 0 {name=CW_inp
m=1
value=11f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -400 670 0 1 {name=lw_inpa sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -400 730 0 1 {name=lw_inpb sig_type=std_logic lab=vss}
C {devices/capa.sym} -310 700 0 0 {name=CW_inn
m=1
value=11f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -310 670 0 1 {name=lw_inna sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -310 730 0 1 {name=lw_innb sig_type=std_logic lab=vss}
C {devices/capa.sym} -220 700 0 0 {name=CW_clk
m=1
value=15f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -220 670 0 1 {name=lw_clka sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -220 730 0 1 {name=lw_clkb sig_type=std_logic lab=vss}
C {devices/capa.sym} -130 700 0 0 {name=CW_outp
m=1
value=15f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -130 670 0 1 {name=lw_outpa sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -130 730 0 1 {name=lw_outpb sig_type=std_logic lab=vss}
C {devices/capa.sym} -40 700 0 0 {name=CW_outn
m=1
value=15f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -40 670 0 1 {name=lw_outna sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -40 730 0 1 {name=lw_outnb sig_type=std_logic lab=vss}
C {devices/capa.sym} 50 700 0 0 {name=CW_ap
m=1
value=7f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 50 670 0 1 {name=lw_apa sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 50 730 0 1 {name=lw_apb sig_type=std_logic lab=vss}
C {devices/capa.sym} 140 700 0 0 {name=CW_an
m=1
value=7f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 140 670 0 1 {name=lw_ana sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 140 730 0 1 {name=lw_anb sig_type=std_logic lab=vss}
C {devices/capa.sym} 230 700 0 0 {name=CW_xp
m=1
value=3f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 230 670 0 1 {name=lw_xpa sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 230 730 0 1 {name=lw_xpb sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 700 0 0 {name=CW_xn
m=1
value=3f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 320 670 0 1 {name=lw_xna sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 320 730 0 1 {name=lw_xnb sig_type=std_logic lab=vss}
C {devices/capa.sym} 410 700 0 0 {name=CW_tail
m=1
value=3f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 410 670 0 1 {name=lw_taila sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 410 730 0 1 {name=lw_tailb sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 700 0 0 {name=CW_apb
m=1
value=4f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 500 670 0 1 {name=lw_apba sig_type=std_logic lab=apb}
C {devices/lab_pin.sym} 500 730 0 1 {name=lw_apbb sig_type=std_logic lab=vss}
C {devices/capa.sym} 590 700 0 0 {name=CW_apd
m=1
value=4f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 590 670 0 1 {name=lw_apda sig_type=std_logic lab=apd}
C {devices/lab_pin.sym} 590 730 0 1 {name=lw_apdb sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 700 0 0 {name=CW_anb
m=1
value=4f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 680 670 0 1 {name=lw_anba sig_type=std_logic lab=anb}
C {devices/lab_pin.sym} 680 730 0 1 {name=lw_anbb sig_type=std_logic lab=vss}
C {devices/capa.sym} 770 700 0 0 {name=CW_and
m=1
value=4f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 770 670 0 1 {name=lw_anda sig_type=std_logic lab=and}
C {devices/lab_pin.sym} 770 730 0 1 {name=lw_andb sig_type=std_logic lab=vss}
C {devices/capa.sym} 860 700 0 0 {name=CW_sp
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 860 670 0 1 {name=lw_spa sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 860 730 0 1 {name=lw_spb sig_type=std_logic lab=vss}
C {devices/capa.sym} 950 700 0 0 {name=CW_sn
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 950 670 0 1 {name=lw_sna sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 950 730 0 1 {name=lw_snb sig_type=std_logic lab=vss}
