v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA core: the drawn part of the amplifier, as layout/core.tcl holds it.} -400 -500 0 0 0.3 0.3 {}
T {XG1..XG4: one gain cell a tap, 2.77 mA each at code 16 at tt (run LB2, the core bench: 11.07 mA in all), 2.5 mA once trimmed to IREF; 100 um apart,
b on the bottom edge and c on the top edge at each cell's x.} -400 -330 0 0 0.2 0.2 {}
T {XREP: four npn13G2 against the cells' sixteen (mirror ratio 4); one beside each cell,
R C | C R | R C | C R, so its centroid is the cells' (R23). Collectors on repc, behind XBUF's RCR from rep, the DAC's
output; bases on vbias, which XBUF's follower drives from rep (R31: the replica inside the
buffer's loop). The lines' RTB returns to vbias: below Cdec's corner it sees the loop's
0.13 to 0.62 ohm at 100 kHz (run CI14), where the diode node was 25 to 39 ohm (run L16).
idac and rep are separate pins joined by devra_analog.sp's ammeter, so that a bench reads the
DAC's output current in normal operation (the mirror row, benches/core_mirror.sp).} 400 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=b1}
C {devices/iopin.sym} -700 -270 0 0 {name=p2 lab=b2}
C {devices/iopin.sym} -700 -240 0 0 {name=p3 lab=b3}
C {devices/iopin.sym} -700 -210 0 0 {name=p4 lab=b4}
C {devices/iopin.sym} -700 -180 0 0 {name=p5 lab=c1}
C {devices/iopin.sym} -700 -150 0 0 {name=p6 lab=c2}
C {devices/iopin.sym} -700 -120 0 0 {name=p7 lab=c3}
C {devices/iopin.sym} -700 -90 0 0 {name=p8 lab=c4}
C {devices/iopin.sym} -700 -60 0 0 {name=p9 lab=vbias}
C {devices/iopin.sym} -700 -30 0 0 {name=p10 lab=vddh}
C {devices/iopin.sym} -700 0 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -700 30 0 0 {name=p12 lab=vss}
C {devices/iopin.sym} -700 60 0 0 {name=p13 lab=code4}
C {devices/iopin.sym} -700 90 0 0 {name=p14 lab=code3}
C {devices/iopin.sym} -700 120 0 0 {name=p15 lab=code2}
C {devices/iopin.sym} -700 150 0 0 {name=p16 lab=code1}
C {devices/iopin.sym} -700 180 0 0 {name=p17 lab=code0}
C {devices/iopin.sym} -700 210 0 0 {name=p18 lab=half}
C {devices/iopin.sym} -700 240 0 0 {name=p19 lab=idac}
C {devices/iopin.sym} -700 270 0 0 {name=p20 lab=rep}
C {build/xschem/gaincell.sym} -400 -200 0 0 {name=XG1}
C {devices/lab_pin.sym} -250 -220 0 1 {name=l1 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -250 -200 0 1 {name=l2 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -250 -180 0 1 {name=l3 sig_type=std_logic lab=vss}
C {build/xschem/gaincell.sym} -400 -50 0 0 {name=XG2}
C {devices/lab_pin.sym} -250 -70 0 1 {name=l4 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -250 -50 0 1 {name=l5 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -250 -30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {build/xschem/gaincell.sym} -400 100 0 0 {name=XG3}
C {devices/lab_pin.sym} -250 80 0 1 {name=l7 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -250 100 0 1 {name=l8 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} -250 120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {build/xschem/gaincell.sym} -400 250 0 0 {name=XG4}
C {devices/lab_pin.sym} -250 230 0 1 {name=l10 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -250 250 0 1 {name=l11 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} -250 270 0 1 {name=l12 sig_type=std_logic lab=vss}
C {build/xschem/replica.sym} 400 -200 0 0 {name=XREP}
C {devices/lab_pin.sym} 550 -220 0 1 {name=l13 sig_type=std_logic lab=repc}
C {devices/lab_pin.sym} 550 -200 0 1 {name=l14 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 550 -180 0 1 {name=l15 sig_type=std_logic lab=vss}
T {XDAC: 5-bit sg13_hv PMOS DAC, 2.76 mA out of idac into rep (the replica's collectors) at code 16 at tt (run LB2); beside the row, its unit
PMOS common-centroid with dummies; the seventh lshv (R26) holds the fixed cell at dump until VCC is up.} 400 -30 0 0 0.2 0.2 {}
C {build/xschem/dac5.sym} 400 100 0 0 {name=XDAC}
C {devices/lab_pin.sym} 550 0 0 1 {name=l16 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 550 20 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 550 60 0 1 {name=l19 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 550 80 0 1 {name=l20 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 550 100 0 1 {name=l21 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 550 120 0 1 {name=l22 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 550 140 0 1 {name=l23 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 550 160 0 1 {name=l24 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 550 180 0 1 {name=l25 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 550 200 0 1 {name=l26 sig_type=std_logic lab=vg}
T {XREF: the DAC's reference (R12): sinks 280 uA at tt from vg, inside the core, whatever vddh
(PTAT + CTAT); right of the DAC, its 4 : 32 Delta-Vbe pair common-centroid with dummies.} 400 260 0 0 0.2 0.2 {}
C {build/xschem/dacref.sym} 400 350 0 0 {name=XREF}
C {devices/lab_pin.sym} 550 330 0 1 {name=l27 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 550 350 0 1 {name=l28 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 550 370 0 1 {name=l29 sig_type=std_logic lab=vss}
T {XBUF: the vbias buffer (R31, xschem/vbuf.sch): a thick-oxide NMOS source follower from rep to
vbias with its standing current, about 1.5 mA from VDDH, and RCR from rep to the replica's
collectors; beside the row's vbias end.} 400 480 0 0 0.2 0.2 {}
C {build/xschem/vbuf.sym} 400 600 0 0 {name=XBUF}
C {devices/lab_pin.sym} 550 560 0 1 {name=l30 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 550 580 0 1 {name=l31 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 550 600 0 1 {name=l34 sig_type=std_logic lab=repc}
C {devices/lab_pin.sym} 550 620 0 1 {name=l32 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 550 640 0 1 {name=l33 sig_type=std_logic lab=vss}
