v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA dacref: the DAC's gate reference current, a sink that does not follow VDDH (R12).} -700 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1200 -200 0 0 {name=p1 lab=vddh}
C {devices/iopin.sym} -1200 -160 0 0 {name=p2 lab=iref}
C {devices/iopin.sym} -1200 -120 0 0 {name=p3 lab=vss}
T {PTAT core mirror and its copies} -700 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -60 0 0 {name=MP1
l=8u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -720 -60 0 1 {name=l2 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -680 -90 0 0 {name=l3 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 -60 0 0 {name=l4 sig_type=std_logic lab=vddh}
T {MP1: sg13_hv_pmos 16/8 um ng=2, core mirror, QA side: I_p into QA1..QA4.
L = 8 um for ro and matching; 18 uA at Vsg 1.2..1.45 V.} -660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -60 0 0 {name=MP2
l=8u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l5 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -420 -60 0 1 {name=l6 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l7 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l8 sig_type=std_logic lab=vddh}
T {MP2: as MP1; the mirror's diode (gate g), QB side through MC.} -360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -60 0 0 {name=MP3
l=8u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l9 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -120 -60 0 1 {name=l10 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l11 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l12 sig_type=std_logic lab=vddh}
T {MP3: as MP1; copy: I_p load of QC1..QC4 (node c).} -60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP4
l=8u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l14 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l15 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l16 sig_type=std_logic lab=vddh}
T {MP4: as MP1; copy: I_p into MNA1/MNA2 (PTAT output mirror).} 240 -120 0 0 0.2 0.2 {}
T {Delta-Vbe pair, 4 : 32 unit npn13G2 Nx=1 (ratio 8, dVbe = 54 mV at 27 C)} -700 120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -700 240 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -680 210 0 1 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -720 240 0 0 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -680 240 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 270 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -500 240 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -480 210 0 1 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -520 240 0 0 {name=l22 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -480 240 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 270 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 240 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -280 210 0 1 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -320 240 0 0 {name=l26 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -280 240 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 240 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -80 210 0 1 {name=l29 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -120 240 0 0 {name=l30 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -80 240 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 270 0 1 {name=l32 sig_type=std_logic lab=vss}
T {QA1..QA4: diode-connected units at I_p/4 each. Four, not one: mismatch 10 % area per instance,
sigma(dVbe) = Vt 0.1 sqrt(1/4 + 1/32) = 0.73 mV = 1.4 % of dVbe (2.7 % measured, MOS included).
Every matched device is its own instance: m copies share one mismatch draw (R25).
Self-heating on (the kit's default, selft = 1), as in the extracted core and the real device.
At 0.6..5 uA an HBT heats by 0.05 K at most: the DAC's current moves 0.05 % against selft = 0,
which was set once against the whole circuit's failing operating point (design notes).} -700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -700 440 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -680 410 0 1 {name=l33 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -720 440 0 0 {name=l34 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -680 440 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 470 0 1 {name=l36 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -500 440 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -480 410 0 1 {name=l37 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -520 440 0 0 {name=l38 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -480 440 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 470 0 1 {name=l40 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -300 440 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -280 410 0 1 {name=l41 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -320 440 0 0 {name=l42 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -280 440 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 470 0 1 {name=l44 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -100 440 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -80 410 0 1 {name=l45 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -120 440 0 0 {name=l46 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -80 440 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 470 0 1 {name=l48 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 100 440 0 0 {name=QB5
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 120 410 0 1 {name=l49 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 80 440 0 0 {name=l50 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 440 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 470 0 1 {name=l52 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 300 440 0 0 {name=QB6
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 320 410 0 1 {name=l53 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 280 440 0 0 {name=l54 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 440 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 470 0 1 {name=l56 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 500 440 0 0 {name=QB7
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 520 410 0 1 {name=l57 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 480 440 0 0 {name=l58 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 520 440 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 470 0 1 {name=l60 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 700 440 0 0 {name=QB8
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 410 0 1 {name=l61 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 680 440 0 0 {name=l62 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 440 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 470 0 1 {name=l64 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -700 580 0 0 {name=QB9
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -680 550 0 1 {name=l65 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -720 580 0 0 {name=l66 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -680 580 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 610 0 1 {name=l68 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -500 580 0 0 {name=QB10
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -480 550 0 1 {name=l69 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -520 580 0 0 {name=l70 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -480 580 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 610 0 1 {name=l72 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -300 580 0 0 {name=QB11
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -280 550 0 1 {name=l73 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -320 580 0 0 {name=l74 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -280 580 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 610 0 1 {name=l76 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -100 580 0 0 {name=QB12
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -80 550 0 1 {name=l77 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -120 580 0 0 {name=l78 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -80 580 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 610 0 1 {name=l80 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 100 580 0 0 {name=QB13
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 120 550 0 1 {name=l81 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 80 580 0 0 {name=l82 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 580 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 610 0 1 {name=l84 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 300 580 0 0 {name=QB14
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 320 550 0 1 {name=l85 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 280 580 0 0 {name=l86 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 580 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 610 0 1 {name=l88 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 500 580 0 0 {name=QB15
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 520 550 0 1 {name=l89 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 480 580 0 0 {name=l90 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 520 580 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 610 0 1 {name=l92 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 700 580 0 0 {name=QB16
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 550 0 1 {name=l93 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 680 580 0 0 {name=l94 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 580 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 610 0 1 {name=l96 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -700 720 0 0 {name=QB17
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -680 690 0 1 {name=l97 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -720 720 0 0 {name=l98 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -680 720 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 750 0 1 {name=l100 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -500 720 0 0 {name=QB18
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -480 690 0 1 {name=l101 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -520 720 0 0 {name=l102 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -480 720 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 750 0 1 {name=l104 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -300 720 0 0 {name=QB19
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -280 690 0 1 {name=l105 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -320 720 0 0 {name=l106 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -280 720 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 750 0 1 {name=l108 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -100 720 0 0 {name=QB20
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -80 690 0 1 {name=l109 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -120 720 0 0 {name=l110 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -80 720 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 750 0 1 {name=l112 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 100 720 0 0 {name=QB21
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 120 690 0 1 {name=l113 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 80 720 0 0 {name=l114 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 720 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 750 0 1 {name=l116 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 300 720 0 0 {name=QB22
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 320 690 0 1 {name=l117 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 280 720 0 0 {name=l118 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 720 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 750 0 1 {name=l120 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 500 720 0 0 {name=QB23
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 520 690 0 1 {name=l121 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 480 720 0 0 {name=l122 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 520 720 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 750 0 1 {name=l124 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 700 720 0 0 {name=QB24
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 690 0 1 {name=l125 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 680 720 0 0 {name=l126 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 720 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 750 0 1 {name=l128 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -700 860 0 0 {name=QB25
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -680 830 0 1 {name=l129 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -720 860 0 0 {name=l130 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -680 860 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 890 0 1 {name=l132 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -500 860 0 0 {name=QB26
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -480 830 0 1 {name=l133 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -520 860 0 0 {name=l134 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -480 860 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 890 0 1 {name=l136 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -300 860 0 0 {name=QB27
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -280 830 0 1 {name=l137 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -320 860 0 0 {name=l138 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -280 860 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 890 0 1 {name=l140 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} -100 860 0 0 {name=QB28
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -80 830 0 1 {name=l141 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -120 860 0 0 {name=l142 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -80 860 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 890 0 1 {name=l144 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 100 860 0 0 {name=QB29
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 120 830 0 1 {name=l145 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 80 860 0 0 {name=l146 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 120 860 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 890 0 1 {name=l148 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 300 860 0 0 {name=QB30
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 320 830 0 1 {name=l149 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 280 860 0 0 {name=l150 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 860 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 890 0 1 {name=l152 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 500 860 0 0 {name=QB31
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 520 830 0 1 {name=l153 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 480 860 0 0 {name=l154 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 520 860 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 890 0 1 {name=l156 sig_type=std_logic lab=e2}
C {sg13g2_pr/npn13G2.sym} 700 860 0 0 {name=QB32
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 830 0 1 {name=l157 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 680 860 0 0 {name=l158 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 860 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 890 0 1 {name=l160 sig_type=std_logic lab=e2}
T {QB1..QB32: the pair's wide side, 32 units at I_p/32, emitters joined at e2, collectors at f.} -700 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R1
w=2e-6
l=23.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l161 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l162 sig_type=std_logic lab=vss}
T {R1: rppd 2 x 23.2 um, 3.0 kohm: I_p = Vt ln 8 / R1 = 18 uA at tt (21 uA at 20 um before R29).
46 um2: 0.22 % sigma (rsh mismatch 1.5 %/um). Its length and R2's set the PTAT share (R2's note).} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MC
l=1u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l163 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 980 100 0 1 {name=l164 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l165 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l166 sig_type=std_logic lab=vss}
T {MC: sg13_hv_nmos 3/1 um, cascode on QB's collectors. Gate on c = Vbe + Vgs(MF);
at about MF's current density (40u : 281 uA vs 3u : 18 uA) its Vgs is near MF's, so f sits at Vbe,
as QA's collectors do: no Early error, and the rail reaches no HBT (1.9 % over 3.0..3.6 V without it).} 1040 60 0 0 0.2 0.2 {}
T {PTAT output mirror 2 : 12 units (6 I_p = 108 uA at tt)} -700 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1240 0 0 {name=MNA1
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 1210 0 0 {name=l167 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -720 1240 0 1 {name=l168 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -680 1270 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 1240 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1240 0 0 {name=MNA2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 1210 0 0 {name=l171 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -520 1240 0 1 {name=l172 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -480 1270 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 1240 0 0 {name=l174 sig_type=std_logic lab=vss}
T {MNA1, MNA2: diode units of the PTAT output mirror, sg13_hv_nmos 4/4 um.
16 um2 a unit: sigma(Vth) 1.75 mV (AVT 7 mV um); 2 : 12 units give 0.7 % of the PTAT part.} -700 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1440 0 0 {name=MNB1
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 1410 0 0 {name=l175 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -720 1440 0 1 {name=l176 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -680 1470 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 1440 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1440 0 0 {name=MNB2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 1410 0 0 {name=l179 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -520 1440 0 1 {name=l180 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -480 1470 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 1440 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1440 0 0 {name=MNB3
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1410 0 0 {name=l183 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -320 1440 0 1 {name=l184 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -280 1470 0 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 1440 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1440 0 0 {name=MNB4
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 1410 0 0 {name=l187 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -120 1440 0 1 {name=l188 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -80 1470 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1440 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1440 0 0 {name=MNB5
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1410 0 0 {name=l191 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 80 1440 0 1 {name=l192 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1440 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1440 0 0 {name=MNB6
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l195 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l196 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1580 0 0 {name=MNB7
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 1550 0 0 {name=l199 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -720 1580 0 1 {name=l200 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -680 1610 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 1580 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 1580 0 0 {name=MNB8
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 1550 0 0 {name=l203 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -520 1580 0 1 {name=l204 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -480 1610 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 1580 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1580 0 0 {name=MNB9
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1550 0 0 {name=l207 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -320 1580 0 1 {name=l208 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -280 1610 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 1580 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1580 0 0 {name=MNB10
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 1550 0 0 {name=l211 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -120 1580 0 1 {name=l212 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -80 1610 0 0 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1580 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1580 0 0 {name=MNB11
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1550 0 0 {name=l215 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 80 1580 0 1 {name=l216 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 120 1610 0 0 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1580 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1580 0 0 {name=MNB12
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1550 0 0 {name=l219 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 280 1580 0 1 {name=l220 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 320 1610 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1580 0 0 {name=l222 sig_type=std_logic lab=vss}
T {MNB1..MNB12: output units, same as MNA1; drains on e (= Vbe, about the diode's Vgs), so their Vds
stays fixed and MF, not they, faces vg.} -700 1720 0 0 0.2 0.2 {}
T {Vbe / R2 with the follower MF} -700 1860 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -700 1980 0 0 {name=QC1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -680 1950 0 1 {name=l223 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -720 1980 0 0 {name=l224 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -680 1980 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 2010 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -500 1980 0 0 {name=QC2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -480 1950 0 1 {name=l227 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -520 1980 0 0 {name=l228 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -480 1980 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 2010 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 1980 0 0 {name=QC3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -280 1950 0 1 {name=l231 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -320 1980 0 0 {name=l232 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -280 1980 0 1 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 2010 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 1980 0 0 {name=QC4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -80 1950 0 1 {name=l235 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -120 1980 0 0 {name=l236 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -80 1980 0 1 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 2010 0 1 {name=l238 sig_type=std_logic lab=vss}
T {QC1..QC4: units at I_p/4 each (MP3); Vbe(QC) = V(e), 0.71 V at tt. Four units: Vbe sigma 1.3 mV, 0.2 % of Vbe/R2.} -700 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1980 0 0 {name=MF
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1950 0 0 {name=l239 sig_type=std_logic lab=mfd}
C {devices/lab_pin.sym} 280 1980 0 1 {name=l240 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 320 2010 0 0 {name=l241 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 320 1980 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 1800 0 0 {name=RD
w=2e-6
l=7.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l243 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l244 sig_type=std_logic lab=mfd}
T {RD: rppd 2 x 7.7 um, 1 kohm: bounds what MF can pull out of vg (dac5's gate) while the
operating point is solved, and at start-up. Its 0.28 V drop leaves MF 0.24 V above saturation
at ss_cold, 3.0 V; MF's loop holds its current whatever RD is.} 340 1760 0 0 0.2 0.2 {}
T {MF: sg13_hv_nmos 40/1 um ng=4, 280 uA; the only device whose drain (through RD) sees vg (1.8..2.5 V).
Wide for a low Vgs: c stays 1.0 V below vddh at ss_cold, 3.0 V (MP3 in saturation).} 340 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1980 0 0 {name=R2
w=2e-6
l=31.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 1950 0 0 {name=l245 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 700 2010 0 0 {name=l246 sig_type=std_logic lab=vss}
T {R2: rppd 2 x 31.3 um, 4.1 kohm: Vbe/R2 = 173 uA at tt. With R1 it sets the PTAT share of I_ref,
38.5 % (45 % before R29): the PTAT part rises 0.33 %/K, Vbe/R2 falls 0.18 %/K, so I_ref tilts +0.014 %/K,
which offsets the mirror's own -0.013 %/K (DAC, replica and cells): the cells' current at a code fused
at 27 C holds within 1 % from -40 to 85 C at tt, ss and ff (R29, run FT2; 45 % gave +0.034 %/K, -2.5 % at -40 C, FT1).
I_ref = 6 I_p + Vbe/R2 = 281 uA at tt: trimmed codes near 12 (tt), 17 (ss), 8 (ff_cold).} 740 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1980 0 0 {name=CC
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1950 0 0 {name=l247 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1000 2010 0 0 {name=l248 sig_type=std_logic lab=vss}
T {CC: cap_cmim 26 x 26 um, about 1.0 pF on c: the dominant pole of the QC-MF loop;
phase margin 89 deg at every corner (crossover 70..95 MHz, dacref_tb loop).} 1040 1960 0 0 0.2 0.2 {}
T {Start-up (off in operation)} -700 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 2280 0 0 {name=MS1
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 2310 0 0 {name=l249 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -720 2280 0 1 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 2250 0 0 {name=l251 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -680 2280 0 0 {name=l252 sig_type=std_logic lab=vddh}
T {MS1: sg13_hv_pmos 0.5/20 um, always-on weak pull-up of s (about 2 uA).} -660 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 2280 0 0 {name=MS2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 2250 0 0 {name=l253 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -320 2280 0 1 {name=l254 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -280 2310 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 2280 0 0 {name=l256 sig_type=std_logic lab=vss}
T {MS2: sg13_hv_nmos 4/1 um on d: once the PTAT mirror runs it sinks far more than MS1
gives, and holds s near 0 (9 mV at tt).} -260 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2280 0 0 {name=MS3
l=8u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2250 0 0 {name=l257 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 80 2280 0 1 {name=l258 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 120 2310 0 0 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2280 0 0 {name=l260 sig_type=std_logic lab=vss}
T {MS3: sg13_hv_nmos 0.5/8 um: while d is low (no current) s is high and MS3 pulls the mirror
gate g down to start the core; then it is off (Vgs = V(s)). Weak on purpose: at 1/1 um the whole
circuit's operating point failed at several corners and samples; 0.5/8 um starts the core in 0.65..0.97 us.} 140 2220 0 0 0.2 0.2 {}
