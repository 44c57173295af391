v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA vbuf: the vbias buffer (R31), an emitter follower inside the replica's loop.} -420 -500 0 0 0.3 0.3 {}
T {The DAC's current enters rep and, through RCR, repc, the replica's collectors (xschem/replica.sch). QF follows rep
down one Vbe to vbias, the replica's and the lines' base node: if vbias is low, the replica
carries less than the DAC gives, rep rises, and QF lifts vbias. The loop holds vbias where the
replica carries the DAC current, at the loop gain's low impedance: rep's gain is the replica's
transconductance (4 x 1/(1/gm + RE), about 50 mS) times rep's own resistance (the DAC's output,
about 25 kohm at ss_cold), near 60 dB; vbias measures 0.07 to 0.3 ohm at 10 kHz and 1.3 ohm
or less to 200 MHz in schematic runs VB1 (tt, ss_hot, ss_cold), where the on-die Cdec and the
1 nF board capacitor take over. The 1 nF's 2 ohm damps the loop's inductive output against it
(a 100 uA step at vbias settles without ringing, run VB2).} -420 -440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vddh}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=rep}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=repc}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vbias}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
T {QF: npn13G2 Nx = 1 at about 1 mA (the cells' HBTs run 0.625 mA at Nx = 1): 1/gm 26 ohm
before the loop, the loop's output inductance r_f C_rep / g_rep about 1 nH. Its collector is
on VDDH behind RC, not on VCC: rep stands one Vbe over vbias (1.7 to 1.9 V), above VCC.} -100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cf}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bf}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=vbias}
T {RC: rppd w = 2 um, l = 8.4 um, about 1.1 kohm: drops about 1.1 V of VDDH at 1 mA, so QF's
Vce stays 0.8 to 1.5 V over the corners and rails (under npn13G2's 1.7 V BVceo at VDDH 3.6 V
and ff, out of saturation at VDDH 3.0 V and ss_cold). 2 um wide: 0.5 mA/um.} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RC
w=2e-6
l=8.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l5 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l6 sig_type=std_logic lab=cf}
T {RSK: rppd w = 2 um, l = 6.9 um, about 0.9 kohm from vbias (0.85 to 0.95 V) to vss: QF's
standing current, about 1 mA, so QF can also pull vbias down (a code step down, a base
current that falls) and its 1/gm is 26 ohm before the loop.} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RSK
w=2e-6
l=6.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l7 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l8 sig_type=std_logic lab=vss}
T {RBF: base stopper, rppd w = 1 um, l = 3.75 um, about 1 kohm: QF drives 76 pF on die and 1 nF
off it, and a follower into a capacitive load wants a resistive base; its DC drop (QF's
base current, 3 to 10 uA) is inside the loop, and at QF's emitter it adds R/beta, a few ohm,
to the 26 ohm that the loop divides down. It also bounds QF's base current in the operating
point's first Newton steps (a start without it failed at ss_hot, run VB3).} -100 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=RBF
w=1e-6
l=3.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -100 -130 0 1 {name=l9 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} -100 -70 0 1 {name=l10 sig_type=std_logic lab=bf}
T {RCR: rppd w = 6 um, l = 5 um, about 220 ohm from rep to the replica's collectors: rep stands
one Vbe over vbias (1.7 to 1.9 V) where the cells' collectors sit near VCC (1.07 to 1.31 V);
at the trimmed 2.5 to 2.8 mA RCR drops about 0.6 V, so the replica's Vce is the cells'
(1.15 V against 1.19 V at tt), and their Early effect and self-heating match. Without it
the mirror fell from about 3.95 to 3.66..3.74 (runs VB3, VB4). 6 um wide for the DAC's full
scale (up to 3.9 mA). rep itself stays where the follower puts it: the loop holds the
replica's current, not repc's voltage.} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RCR
w=6e-6
l=5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l11 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l12 sig_type=std_logic lab=repc}
