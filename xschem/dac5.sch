v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA dac5: 5-bit binary-weighted sg13_hv PMOS current-steering DAC sourcing iout from vddh.} -700 -400 0 0 0.3 0.3 {}
T {Gate reference} -700 -120 0 0 0.3 0.3 {}
T {MR1..MR4: four units diode-connected, so each unit copies I_ref/4 = 1 LSB (280 uA / 4 = 70 uA at tt; the fitted slope 68.8 uA, run L5).
Unit (every MR, MF, MU device): 16/1 um, ng = 4 (4 um fingers), one instance each (never m=), Vsg 1.15 V.
L = 1 um for matching and output resistance: code 31 moves 0.06 % from iout 0.9 to 1.15 V.
W L = 16 um2, AVT 4.5 mV um (sg13g2_hv_pmos_delvto_mm): sigma(I)/I 0.5 %, 0.03 LSB at the 15 -> 16 carry.
sg13_hv is rated 3.3 V; vddh reaches 3.6 V.} -655 -30 0 0 0.2 0.2 {}
T {reference unit, same as MR1.} -455 -30 0 0 0.2 0.2 {}
T {reference unit, same as MR1.} -255 -30 0 0 0.2 0.2 {}
T {reference unit, same as MR1.} -55 -30 0 0 0.2 0.2 {}
T {vg: sunk by dacref (port iref), 280 uA at tt (4 LSB), whatever vddh; an rppd to vss
here moved the LSB by +-12.5 % over vddh 3.0..3.6 V.} -640 170 0 0 0.2 0.2 {}
T {CREF: cap_cmim 45 x 45 um, 3.0 pF from vg to vddh: vg follows vddh steps so Vsg holds,
and the switches kick vg through their Cgd less.} -240 170 0 0 0.2 0.2 {}
T {Fixed cell: 23.25 LSB, on whenever VCC is up: code 0 = 59 %, code 31 = 138 % of code 16} -700 480 0 0 0.3 0.3 {}
T {fixed cell unit (1 LSB), same as MR1; 23 of them.} -655 570 0 0 0.2 0.2 {}
T {unit, as MF1.} -455 570 0 0 0.2 0.2 {}
T {unit, as MF1.} -255 570 0 0 0.2 0.2 {}
T {unit, as MF1.} -55 570 0 0 0.2 0.2 {}
T {unit, as MF1.} 145 570 0 0 0.2 0.2 {}
T {unit, as MF1.} 345 570 0 0 0.2 0.2 {}
T {unit, as MF1.} 545 570 0 0 0.2 0.2 {}
T {unit, as MF1.} 745 570 0 0 0.2 0.2 {}
T {unit, as MF1.} -655 750 0 0 0.2 0.2 {}
T {unit, as MF1.} -455 750 0 0 0.2 0.2 {}
T {unit, as MF1.} -255 750 0 0 0.2 0.2 {}
T {unit, as MF1.} -55 750 0 0 0.2 0.2 {}
T {unit, as MF1.} 145 750 0 0 0.2 0.2 {}
T {unit, as MF1.} 345 750 0 0 0.2 0.2 {}
T {unit, as MF1.} 545 750 0 0 0.2 0.2 {}
T {unit, as MF1.} 745 750 0 0 0.2 0.2 {}
T {unit, as MF1.} -655 930 0 0 0.2 0.2 {}
T {unit, as MF1.} -455 930 0 0 0.2 0.2 {}
T {unit, as MF1.} -255 930 0 0 0.2 0.2 {}
T {unit, as MF1.} -55 930 0 0 0.2 0.2 {}
T {unit, as MF1.} 145 930 0 0 0.2 0.2 {}
T {unit, as MF1.} 345 930 0 0 0.2 0.2 {}
T {unit, as MF1.} 545 930 0 0 0.2 0.2 {}
T {MFQ: the fixed cell's quarter LSB: one 4 um finger of the unit (w = 4u, ng = 1, same L).
A lone finger's edge and stress are not modelled; its error moves only the fixed part, which the trim absorbs.} -655 1110 0 0 0.2 0.2 {}
T {MSF: iout switch of the fixed cell, 23.25 x MS0's 4 um / LSB, bulk on ckf: the fixed units see
the switched ones' drain voltage. Gate on swf (R26): off while VCC is down, so the fixed cell
does not drive the replica from a dead VCC.} -255 1110 0 0 0.2 0.2 {}
T {MDF: dump switch of the fixed cell (R26), as MSF: while VCC is down the fixed units keep
their current (to vss) and ckf its voltage.} 1345 1110 0 0 0.2 0.2 {}
T {XLF: lshv of the fixed cell (R26), its input VCC itself: VCC up gives swf low (MSF on), dpf at vddh;
VCC down, its keeper MK holds swf at vddh and dpf low: the fixed cell dumps like the binary cells.
Costs MK's 3..7 uA from vddh while VCC is up.} 1770 1100 0 0 0.2 0.2 {}
T {Cell 0: 1 LSB, switched by code0} -700 1380 0 0 0.3 0.3 {}
T {cell 0 unit (1 LSB), same as MR1; 1 of them.} -655 1470 0 0 0.2 0.2 {}
T {MS0 / MD0: steering pair, 4 / 0.5 um per LSB, scaled with each cell: every cell node ck sits at the
same voltage (tt: 1.40 V steered to iout at 1.0 V, 1.32 V dumped), so every unit sees the same Vds.
A cell steers to iout or vss, never off: vddh draws (4 + 54.75) LSB, about 4.0 mA at tt at any code (68.8 uA a LSB, run L5).
Bulk on ck (own n-well): no body effect. The 0.4 V drop leaves the units 1.3 V of Vsd at vddh 3.0 V
and iout 1.15 V (they need 0.5 V).} 1045 1470 0 0 0.2 0.2 {}
T {dump switch, same as MS0.} 1345 1470 0 0 0.2 0.2 {}
T {level shifter of cell 0: out = dp0, outb = sw0} 1770 1460 0 0 0.2 0.2 {}
T {Cell 1: 2 LSB, switched by code1} -700 1740 0 0 0.3 0.3 {}
T {cell 1 unit (1 LSB), same as MR1; 2 of them.} -655 1830 0 0 0.2 0.2 {}
T {unit, as MU1_1.} -455 1830 0 0 0.2 0.2 {}
T {iout switch, 4 um/LSB x 2 LSB (see MS0)} 1045 1830 0 0 0.2 0.2 {}
T {dump switch, same as MS1.} 1345 1830 0 0 0.2 0.2 {}
T {level shifter of cell 1: out = dp1, outb = sw1} 1770 1820 0 0 0.2 0.2 {}
T {Cell 2: 4 LSB, switched by code2} -700 2100 0 0 0.3 0.3 {}
T {cell 2 unit (1 LSB), same as MR1; 4 of them.} -655 2190 0 0 0.2 0.2 {}
T {unit, as MU2_1.} -455 2190 0 0 0.2 0.2 {}
T {unit, as MU2_1.} -255 2190 0 0 0.2 0.2 {}
T {unit, as MU2_1.} -55 2190 0 0 0.2 0.2 {}
T {iout switch, 4 um/LSB x 4 LSB (see MS0)} 1045 2190 0 0 0.2 0.2 {}
T {dump switch, same as MS2.} 1345 2190 0 0 0.2 0.2 {}
T {level shifter of cell 2: out = dp2, outb = sw2} 1770 2180 0 0 0.2 0.2 {}
T {Cell 3: 8 LSB, switched by code3} -700 2460 0 0 0.3 0.3 {}
T {cell 3 unit (1 LSB), same as MR1; 8 of them.} -655 2550 0 0 0.2 0.2 {}
T {unit, as MU3_1.} -455 2550 0 0 0.2 0.2 {}
T {unit, as MU3_1.} -255 2550 0 0 0.2 0.2 {}
T {unit, as MU3_1.} -55 2550 0 0 0.2 0.2 {}
T {unit, as MU3_1.} 145 2550 0 0 0.2 0.2 {}
T {unit, as MU3_1.} 345 2550 0 0 0.2 0.2 {}
T {unit, as MU3_1.} 545 2550 0 0 0.2 0.2 {}
T {unit, as MU3_1.} 745 2550 0 0 0.2 0.2 {}
T {iout switch, 4 um/LSB x 8 LSB (see MS0)} 1045 2550 0 0 0.2 0.2 {}
T {dump switch, same as MS3.} 1345 2550 0 0 0.2 0.2 {}
T {level shifter of cell 3: out = dp3, outb = sw3} 1770 2540 0 0 0.2 0.2 {}
T {Cell 4: 16 LSB, switched by code4} -700 2820 0 0 0.3 0.3 {}
T {cell 4 unit (1 LSB), same as MR1; 16 of them.} -655 2910 0 0 0.2 0.2 {}
T {unit, as MU4_1.} -455 2910 0 0 0.2 0.2 {}
T {unit, as MU4_1.} -255 2910 0 0 0.2 0.2 {}
T {unit, as MU4_1.} -55 2910 0 0 0.2 0.2 {}
T {unit, as MU4_1.} 145 2910 0 0 0.2 0.2 {}
T {unit, as MU4_1.} 345 2910 0 0 0.2 0.2 {}
T {unit, as MU4_1.} 545 2910 0 0 0.2 0.2 {}
T {unit, as MU4_1.} 745 2910 0 0 0.2 0.2 {}
T {unit, as MU4_1.} -655 3090 0 0 0.2 0.2 {}
T {unit, as MU4_1.} -455 3090 0 0 0.2 0.2 {}
T {unit, as MU4_1.} -255 3090 0 0 0.2 0.2 {}
T {unit, as MU4_1.} -55 3090 0 0 0.2 0.2 {}
T {unit, as MU4_1.} 145 3090 0 0 0.2 0.2 {}
T {unit, as MU4_1.} 345 3090 0 0 0.2 0.2 {}
T {unit, as MU4_1.} 545 3090 0 0 0.2 0.2 {}
T {unit, as MU4_1.} 745 3090 0 0 0.2 0.2 {}
T {iout switch, 4 um/LSB x 16 LSB (see MS0)} 1045 2910 0 0 0.2 0.2 {}
T {dump switch, same as MS4.} 1345 2910 0 0 0.2 0.2 {}
T {level shifter of cell 4: out = dp4, outb = sw4} 1770 2900 0 0 0.2 0.2 {}
T {Half cell: 0.5 LSB, switched by half} -700 3360 0 0 0.3 0.3 {}
T {MH: half cell, one device w = 8u, ng = 2 (two unit fingers), not two units in series:
0.500 LSB at tt; its own lshv (R5).} -655 3450 0 0 0.2 0.2 {}
T {iout switch, half of MS0.} 1045 3450 0 0 0.2 0.2 {}
T {dump switch, same as MSH.} 1345 3450 0 0 0.2 0.2 {}
T {level shifter of the half cell (R5): out = dph, outb = swh} 1770 3440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1200 -200 0 0 {name=p1 lab=vddh}
C {devices/iopin.sym} -1200 -160 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -1200 -120 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -1200 -80 0 0 {name=p4 lab=code4}
C {devices/iopin.sym} -1200 -40 0 0 {name=p5 lab=code3}
C {devices/iopin.sym} -1200 0 0 0 {name=p6 lab=code2}
C {devices/iopin.sym} -1200 40 0 0 {name=p7 lab=code1}
C {devices/iopin.sym} -1200 80 0 0 {name=p8 lab=code0}
C {devices/iopin.sym} -1200 120 0 0 {name=p9 lab=half}
C {devices/iopin.sym} -1200 160 0 0 {name=p10 lab=iout}
C {devices/iopin.sym} -1200 200 0 0 {name=p11 lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 0 0 0 {name=MR1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 0 0 0 {name=MR2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 0 0 0 {name=MR3
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=MR4
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=CREF
model=cap_cmim
w=45e-6
l=45e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 600 0 0 {name=MF1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 600 0 0 {name=MF2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 600 0 0 {name=MF3
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 600 0 0 {name=MF4
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=MF5
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MF6
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MF7
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MF8
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 780 0 0 {name=MF9
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 780 0 0 {name=MF10
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 780 0 0 {name=MF11
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 780 0 0 {name=MF12
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 780 0 0 {name=MF13
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 780 0 0 {name=MF14
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 780 0 0 {name=MF15
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 780 0 0 {name=MF16
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 960 0 0 {name=MF17
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 960 0 0 {name=MF18
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 960 0 0 {name=MF19
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 960 0 0 {name=MF20
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 960 0 0 {name=MF21
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 960 0 0 {name=MF22
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 960 0 0 {name=MF23
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 1140 0 0 {name=MFQ
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 1140 0 0 {name=MSF
l=0.5u
w=93u
ng=23
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 1500 0 0 {name=MU0_1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MS0
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1500 0 0 {name=MD0
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {build/xschem/lshv.sym} 1900 1520 0 0 {name=XL0}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 1860 0 0 {name=MU1_1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 1860 0 0 {name=MU1_2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1860 0 0 {name=MS1
l=0.5u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1860 0 0 {name=MD1
l=0.5u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {build/xschem/lshv.sym} 1900 1880 0 0 {name=XL1}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 2220 0 0 {name=MU2_1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 2220 0 0 {name=MU2_2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 2220 0 0 {name=MU2_3
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 2220 0 0 {name=MU2_4
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2220 0 0 {name=MS2
l=0.5u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2220 0 0 {name=MD2
l=0.5u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {build/xschem/lshv.sym} 1900 2240 0 0 {name=XL2}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 2580 0 0 {name=MU3_1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 2580 0 0 {name=MU3_2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 2580 0 0 {name=MU3_3
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 2580 0 0 {name=MU3_4
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2580 0 0 {name=MU3_5
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2580 0 0 {name=MU3_6
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2580 0 0 {name=MU3_7
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2580 0 0 {name=MU3_8
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2580 0 0 {name=MS3
l=0.5u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2580 0 0 {name=MD3
l=0.5u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {build/xschem/lshv.sym} 1900 2600 0 0 {name=XL3}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 2940 0 0 {name=MU4_1
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 2940 0 0 {name=MU4_2
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 2940 0 0 {name=MU4_3
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 2940 0 0 {name=MU4_4
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2940 0 0 {name=MU4_5
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2940 0 0 {name=MU4_6
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2940 0 0 {name=MU4_7
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2940 0 0 {name=MU4_8
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 3120 0 0 {name=MU4_9
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 3120 0 0 {name=MU4_10
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 3120 0 0 {name=MU4_11
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 3120 0 0 {name=MU4_12
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3120 0 0 {name=MU4_13
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3120 0 0 {name=MU4_14
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3120 0 0 {name=MU4_15
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3120 0 0 {name=MU4_16
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2940 0 0 {name=MS4
l=0.5u
w=64u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2940 0 0 {name=MD4
l=0.5u
w=64u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {build/xschem/lshv.sym} 1900 2960 0 0 {name=XL4}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 3480 0 0 {name=MH
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3480 0 0 {name=MSH
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 3480 0 0 {name=MDH
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {build/xschem/lshv.sym} 1900 3500 0 0 {name=XLH}
C {devices/lab_pin.sym} -680 30 0 0 {name=l1 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -720 0 0 1 {name=l2 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 -30 0 0 {name=l3 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 0 0 0 {name=l4 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 30 0 0 {name=l5 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -520 0 0 1 {name=l6 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -480 -30 0 0 {name=l7 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 0 0 0 {name=l8 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 30 0 0 {name=l9 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -320 0 0 1 {name=l10 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l11 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 0 0 0 {name=l12 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 30 0 0 {name=l13 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -120 0 0 1 {name=l14 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l15 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 0 0 0 {name=l16 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -300 170 0 0 {name=l19 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -300 230 0 0 {name=l20 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 630 0 0 {name=l21 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -720 600 0 1 {name=l22 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 570 0 0 {name=l23 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 600 0 0 {name=l24 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 630 0 0 {name=l25 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -520 600 0 1 {name=l26 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -480 570 0 0 {name=l27 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 600 0 0 {name=l28 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 630 0 0 {name=l29 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -320 600 0 1 {name=l30 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -280 570 0 0 {name=l31 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 600 0 0 {name=l32 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 630 0 0 {name=l33 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -120 600 0 1 {name=l34 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -80 570 0 0 {name=l35 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 600 0 0 {name=l36 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 630 0 0 {name=l37 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 80 600 0 1 {name=l38 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 120 570 0 0 {name=l39 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 600 0 0 {name=l40 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 630 0 0 {name=l41 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 280 600 0 1 {name=l42 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 570 0 0 {name=l43 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 600 0 0 {name=l44 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 630 0 0 {name=l45 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 480 600 0 1 {name=l46 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 520 570 0 0 {name=l47 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 600 0 0 {name=l48 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 630 0 0 {name=l49 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 680 600 0 1 {name=l50 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 720 570 0 0 {name=l51 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 600 0 0 {name=l52 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 810 0 0 {name=l53 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -720 780 0 1 {name=l54 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 750 0 0 {name=l55 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 780 0 0 {name=l56 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 810 0 0 {name=l57 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -520 780 0 1 {name=l58 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -480 750 0 0 {name=l59 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 780 0 0 {name=l60 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 810 0 0 {name=l61 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -320 780 0 1 {name=l62 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -280 750 0 0 {name=l63 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 780 0 0 {name=l64 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 810 0 0 {name=l65 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -120 780 0 1 {name=l66 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -80 750 0 0 {name=l67 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 780 0 0 {name=l68 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 810 0 0 {name=l69 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 80 780 0 1 {name=l70 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 120 750 0 0 {name=l71 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 780 0 0 {name=l72 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 810 0 0 {name=l73 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 280 780 0 1 {name=l74 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 750 0 0 {name=l75 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 780 0 0 {name=l76 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 810 0 0 {name=l77 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 480 780 0 1 {name=l78 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 520 750 0 0 {name=l79 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 780 0 0 {name=l80 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 810 0 0 {name=l81 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 680 780 0 1 {name=l82 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 720 750 0 0 {name=l83 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 780 0 0 {name=l84 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 990 0 0 {name=l85 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -720 960 0 1 {name=l86 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 930 0 0 {name=l87 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 960 0 0 {name=l88 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 990 0 0 {name=l89 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -520 960 0 1 {name=l90 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -480 930 0 0 {name=l91 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 960 0 0 {name=l92 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 990 0 0 {name=l93 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -320 960 0 1 {name=l94 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -280 930 0 0 {name=l95 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 960 0 0 {name=l96 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 990 0 0 {name=l97 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -120 960 0 1 {name=l98 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -80 930 0 0 {name=l99 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 960 0 0 {name=l100 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 990 0 0 {name=l101 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 80 960 0 1 {name=l102 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 120 930 0 0 {name=l103 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 960 0 0 {name=l104 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 990 0 0 {name=l105 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 280 960 0 1 {name=l106 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 930 0 0 {name=l107 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 960 0 0 {name=l108 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 990 0 0 {name=l109 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 480 960 0 1 {name=l110 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 520 930 0 0 {name=l111 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 960 0 0 {name=l112 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 1170 0 0 {name=l113 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -720 1140 0 1 {name=l114 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 1110 0 0 {name=l115 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 1140 0 0 {name=l116 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 1170 0 0 {name=l117 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} -320 1140 0 1 {name=l118 sig_type=std_logic lab=swf}
C {devices/lab_pin.sym} -280 1110 0 0 {name=l119 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -280 1140 0 0 {name=l120 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} -680 1530 0 0 {name=l121 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} -720 1500 0 1 {name=l122 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 1470 0 0 {name=l123 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 1500 0 0 {name=l124 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l125 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 980 1500 0 1 {name=l126 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l127 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l128 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=l130 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l131 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l132 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 2050 1470 0 0 {name=l133 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 2050 1490 0 0 {name=l134 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 2050 1510 0 0 {name=l135 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 2050 1530 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 1550 0 0 {name=l137 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2050 1570 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 1890 0 0 {name=l139 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} -720 1860 0 1 {name=l140 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 1830 0 0 {name=l141 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 1860 0 0 {name=l142 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 1890 0 0 {name=l143 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} -520 1860 0 1 {name=l144 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -480 1830 0 0 {name=l145 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 1860 0 0 {name=l146 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1020 1890 0 0 {name=l147 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 980 1860 0 1 {name=l148 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l149 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 1020 1860 0 0 {name=l150 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 1320 1890 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1860 0 1 {name=l152 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 1320 1830 0 0 {name=l153 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 1320 1860 0 0 {name=l154 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 2050 1830 0 0 {name=l155 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 2050 1850 0 0 {name=l156 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 2050 1870 0 0 {name=l157 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 2050 1890 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 1910 0 0 {name=l159 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2050 1930 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 2250 0 0 {name=l161 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} -720 2220 0 1 {name=l162 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 2190 0 0 {name=l163 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 2220 0 0 {name=l164 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 2250 0 0 {name=l165 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} -520 2220 0 1 {name=l166 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -480 2190 0 0 {name=l167 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 2220 0 0 {name=l168 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 2250 0 0 {name=l169 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} -320 2220 0 1 {name=l170 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -280 2190 0 0 {name=l171 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 2220 0 0 {name=l172 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 2250 0 0 {name=l173 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} -120 2220 0 1 {name=l174 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -80 2190 0 0 {name=l175 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 2220 0 0 {name=l176 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1020 2250 0 0 {name=l177 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 980 2220 0 1 {name=l178 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 1020 2190 0 0 {name=l179 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 1020 2220 0 0 {name=l180 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 1320 2250 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2220 0 1 {name=l182 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 1320 2190 0 0 {name=l183 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 1320 2220 0 0 {name=l184 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 2050 2190 0 0 {name=l185 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2050 2210 0 0 {name=l186 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 2050 2230 0 0 {name=l187 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 2050 2250 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 2270 0 0 {name=l189 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2050 2290 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 2610 0 0 {name=l191 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} -720 2580 0 1 {name=l192 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 2550 0 0 {name=l193 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 2580 0 0 {name=l194 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 2610 0 0 {name=l195 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} -520 2580 0 1 {name=l196 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -480 2550 0 0 {name=l197 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 2580 0 0 {name=l198 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 2610 0 0 {name=l199 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} -320 2580 0 1 {name=l200 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -280 2550 0 0 {name=l201 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 2580 0 0 {name=l202 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 2610 0 0 {name=l203 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} -120 2580 0 1 {name=l204 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -80 2550 0 0 {name=l205 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 2580 0 0 {name=l206 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 2610 0 0 {name=l207 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 80 2580 0 1 {name=l208 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 120 2550 0 0 {name=l209 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 2580 0 0 {name=l210 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 2610 0 0 {name=l211 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 280 2580 0 1 {name=l212 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 2550 0 0 {name=l213 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 2580 0 0 {name=l214 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 2610 0 0 {name=l215 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 480 2580 0 1 {name=l216 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 520 2550 0 0 {name=l217 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 2580 0 0 {name=l218 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 2610 0 0 {name=l219 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 680 2580 0 1 {name=l220 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 720 2550 0 0 {name=l221 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 2580 0 0 {name=l222 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1020 2610 0 0 {name=l223 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 980 2580 0 1 {name=l224 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 1020 2550 0 0 {name=l225 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 1020 2580 0 0 {name=l226 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 1320 2610 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2580 0 1 {name=l228 sig_type=std_logic lab=dp3}
C {devices/lab_pin.sym} 1320 2550 0 0 {name=l229 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 1320 2580 0 0 {name=l230 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 2050 2550 0 0 {name=l231 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2050 2570 0 0 {name=l232 sig_type=std_logic lab=dp3}
C {devices/lab_pin.sym} 2050 2590 0 0 {name=l233 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 2050 2610 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 2630 0 0 {name=l235 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2050 2650 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 2970 0 0 {name=l237 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} -720 2940 0 1 {name=l238 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 2910 0 0 {name=l239 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 2940 0 0 {name=l240 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 2970 0 0 {name=l241 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} -520 2940 0 1 {name=l242 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -480 2910 0 0 {name=l243 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 2940 0 0 {name=l244 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 2970 0 0 {name=l245 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} -320 2940 0 1 {name=l246 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -280 2910 0 0 {name=l247 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 2940 0 0 {name=l248 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 2970 0 0 {name=l249 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} -120 2940 0 1 {name=l250 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -80 2910 0 0 {name=l251 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 2940 0 0 {name=l252 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 2970 0 0 {name=l253 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 80 2940 0 1 {name=l254 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 120 2910 0 0 {name=l255 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 2940 0 0 {name=l256 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l257 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 280 2940 0 1 {name=l258 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 2910 0 0 {name=l259 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 2940 0 0 {name=l260 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 2970 0 0 {name=l261 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 480 2940 0 1 {name=l262 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 520 2910 0 0 {name=l263 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 2940 0 0 {name=l264 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 2970 0 0 {name=l265 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 680 2940 0 1 {name=l266 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 720 2910 0 0 {name=l267 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 2940 0 0 {name=l268 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 3150 0 0 {name=l269 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} -720 3120 0 1 {name=l270 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 3090 0 0 {name=l271 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 3120 0 0 {name=l272 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 3150 0 0 {name=l273 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} -520 3120 0 1 {name=l274 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -480 3090 0 0 {name=l275 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -480 3120 0 0 {name=l276 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 3150 0 0 {name=l277 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} -320 3120 0 1 {name=l278 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -280 3090 0 0 {name=l279 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 3120 0 0 {name=l280 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 3150 0 0 {name=l281 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} -120 3120 0 1 {name=l282 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -80 3090 0 0 {name=l283 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 3120 0 0 {name=l284 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 3150 0 0 {name=l285 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 80 3120 0 1 {name=l286 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 120 3090 0 0 {name=l287 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 120 3120 0 0 {name=l288 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 3150 0 0 {name=l289 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 280 3120 0 1 {name=l290 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 320 3090 0 0 {name=l291 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 3120 0 0 {name=l292 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 3150 0 0 {name=l293 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 480 3120 0 1 {name=l294 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 520 3090 0 0 {name=l295 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 520 3120 0 0 {name=l296 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 3150 0 0 {name=l297 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 680 3120 0 1 {name=l298 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 720 3090 0 0 {name=l299 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 3120 0 0 {name=l300 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=l301 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 980 2940 0 1 {name=l302 sig_type=std_logic lab=sw4}
C {devices/lab_pin.sym} 1020 2910 0 0 {name=l303 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 1020 2940 0 0 {name=l304 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 1320 2970 0 0 {name=l305 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2940 0 1 {name=l306 sig_type=std_logic lab=dp4}
C {devices/lab_pin.sym} 1320 2910 0 0 {name=l307 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 1320 2940 0 0 {name=l308 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 2050 2910 0 0 {name=l309 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2050 2930 0 0 {name=l310 sig_type=std_logic lab=dp4}
C {devices/lab_pin.sym} 2050 2950 0 0 {name=l311 sig_type=std_logic lab=sw4}
C {devices/lab_pin.sym} 2050 2970 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 2990 0 0 {name=l313 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2050 3010 0 0 {name=l314 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 3510 0 0 {name=l315 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} -720 3480 0 1 {name=l316 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -680 3450 0 0 {name=l317 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 3480 0 0 {name=l318 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1020 3510 0 0 {name=l319 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 980 3480 0 1 {name=l320 sig_type=std_logic lab=swh}
C {devices/lab_pin.sym} 1020 3450 0 0 {name=l321 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 1020 3480 0 0 {name=l322 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 1320 3510 0 0 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 3480 0 1 {name=l324 sig_type=std_logic lab=dph}
C {devices/lab_pin.sym} 1320 3450 0 0 {name=l325 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 1320 3480 0 0 {name=l326 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2050 3450 0 0 {name=l327 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2050 3470 0 0 {name=l328 sig_type=std_logic lab=dph}
C {devices/lab_pin.sym} 2050 3490 0 0 {name=l329 sig_type=std_logic lab=swh}
C {devices/lab_pin.sym} 2050 3510 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 3530 0 0 {name=l331 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2050 3550 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1140 0 0 {name=MDF
l=0.5u
w=93u
ng=23
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {build/xschem/lshv.sym} 1900 1160 0 0 {name=XLF}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l333 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1140 0 1 {name=l334 sig_type=std_logic lab=dpf}
C {devices/lab_pin.sym} 1320 1110 0 0 {name=l335 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 1320 1140 0 0 {name=l336 sig_type=std_logic lab=ckf}
C {devices/lab_pin.sym} 2050 1110 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 1130 0 0 {name=l338 sig_type=std_logic lab=dpf}
C {devices/lab_pin.sym} 2050 1150 0 0 {name=l339 sig_type=std_logic lab=swf}
C {devices/lab_pin.sym} 2050 1170 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2050 1190 0 0 {name=l341 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2050 1210 0 0 {name=l342 sig_type=std_logic lab=vss}
