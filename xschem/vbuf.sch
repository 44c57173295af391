v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA vbuf: the vbias buffer (R31), a source follower inside the replica's loop.} -420 -520 0 0 0.3 0.3 {}
T {The DAC's current enters rep and, through RCR, repc, the replica's collectors (xschem/replica.sch).
MF follows rep down one Vgs to vbias, the replica's and the lines' base node: if vbias is low, the
replica carries less than the DAC gives, rep rises, and MF lifts vbias. The loop holds vbias where
the replica carries the DAC current, at the loop gain's low impedance: rep's gain is the replica's
transconductance (4 x 1/(1/gm + RE), about 50 mS) times rep's own resistance (the DAC's output,
9 to 25 kohm near its knee), 50 to 60 dB. On the extracted core vbias measures 0.13 to 0.62 ohm at
100 kHz with 2.5 to 5.8 nH behind it (the model bench at the four corners, run CI14); the on-die
Cdec and the 1 nF board capacitor take over above a few MHz, and the 1 nF's 2 ohm damps the loop's inductive output against it. MF's gate draws nothing, so the mirror
sees the whole DAC current, and the cells' and replica's base current come from VDDH through MF.} -420 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vddh}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=rep}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=repc}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vbias}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
T {MF: sg13_hv_nmos w = 80 um (16 fingers of 5 um), l = 0.45 um (the hv minimum), drain on VDDH: about
1.5 mA near weak inversion, its 1/gm about 50 ohm before the loop. A thick-oxide device, so VDDH (up to 3.6 V) may stand across it: an npn13G2 follower needs a
collector resistor against its 1.7 V BVceo, which saturates it while it charges vbias's 3.3 nF at
power-up and after a code step, and its transients failed (timestep) at ss_hot and ff_cold (runs VB5,
VB6). rep stands one Vgs over vbias: about 1.9 V at tt (run VB8), inside the DAC's compliance (its
current falls 1 % by 2.2 V at VDDH 3.0 V, run VB0). The width is for rep's headroom: with 40 um rep
stood 2.02 to 2.15 V and vbias measured 1.15 ohm at 10 kHz and 3.9 ohm at 20 MHz at ss_hot (the
DAC near its knee); 80 um gives 0.71 and 2.2 ohm there (run VB8). A 2 mA standing current raised
rep past the knee at ss_hot, and the loop lost its gain (510 ohm, run VB8).} -100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MF
l=0.45u
w=80u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=vbias}
T {RSK: rppd w = 3 um, l = 6.9 um, about 0.6 kohm from vbias (0.85 to 0.95 V) to vss: MF's standing
current, about 1.5 mA, so MF also pulls vbias down (a code step down, a base current that falls).
1.5 mA rather than 1 mA: MF's gm is higher and vbias's impedance peak near 50 MHz lower; the shelf
(S21 from 1 to 100 MHz against 1 GHz) at ss_hot 0.25 dB, where 1 mA gave 0.30 dB against the row's
0.3 dB (run VB9, the extracted core). 3 um wide: 0.5 mA/um.} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RSK
w=3e-6
l=6.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l7 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l8 sig_type=std_logic lab=vss}
T {RCR: rppd w = 6 um, l = 6.84 um, about 300 ohm from rep to the replica's collectors: rep stands one
Vgs over vbias (about 2 V) where the cells' collectors sit near VCC (1.07 to 1.31 V); at the trimmed
2.5 to 2.8 mA RCR drops about 0.8 V, so the replica's Vce is near the cells', and their Early effect
and self-heating match. With the replica's collectors on rep itself the mirror fell to 3.66..3.74
(run VB3); 220 ohm gave 3.84..3.95 with an npn follower's lower rep (VB4); 300 ohm for MF's rep,
one Vgs up: 3.85..4.09 (core_mirror, run CI14). At the DAC's full scale (code 31, up to 3.9 mA)
RCR's drop brings repc to about vbias and the replica to the edge of saturation: the full-scale
mirror is 4.25 at ff_cold (printed, no row; the trimmed codes are 8 to 21). 6 um wide for that
current. rep itself stays where the follower puts it: the loop holds the replica's current, not
repc's voltage.} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RCR
w=6e-6
l=6.84e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l11 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l12 sig_type=std_logic lab=repc}
