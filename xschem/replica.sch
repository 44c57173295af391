v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA replica: npn13G2s that mirror the DAC current into the four gain cells, inside the vbias buffer's loop (R31).} -40 -400 0 0 0.3 0.3 {}
T {RE1..RE4: the gain cell's emitter unit, rsil w = 1 um, l = 4.5 um, 40 ohm, at the same current
(four Nx = 1 against the cells' sixteen, 0.625 mA each once trimmed to 10 mA): RE*I tracks.
One device is drawn beside each gain cell, so the centroids meet (R23).} 0 170 0 0 0.25 0.25 {}
T {Collectors on repc (the DAC's output behind vbuf's RCR), bases on vbias (R31): the replica is no longer
diode-connected. xschem/vbuf.sch's follower closes the loop from rep to vbias, so vbias
settles where the four HBTs carry the whole DAC current, and the follower, not the DAC,
supplies the cells' and the replica's base current (5 to 36 uA over the corners at code 16,
run LB2): the mirror no longer loses the cells' base current from the replica's share.
Below the vbias board capacitor's corner the lines' RTB sees the loop's output impedance,
0.13 to 0.62 ohm at 100 kHz on the extracted core (run CI14), where the diode node was 25 to 39 ohm
(run L16), the shelf of R31.} 900 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=repc}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=vbias}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lcQ1 sig_type=std_logic lab=repc}
C {devices/lab_pin.sym} -20 0 0 0 {name=lbQ1 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=lsQ1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=leQ1 sig_type=std_logic lab=e1}
C {sg13g2_pr/rsil.sym} 20 90 0 0 {name=RE1
w=1e-6
l=4.5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 20 60 0 1 {name=laRE1 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 20 120 0 1 {name=lzRE1 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lcQ2 sig_type=std_logic lab=repc}
C {devices/lab_pin.sym} 180 0 0 0 {name=lbQ2 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 220 0 0 1 {name=lsQ2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=leQ2 sig_type=std_logic lab=e2}
C {sg13g2_pr/rsil.sym} 220 90 0 0 {name=RE2
w=1e-6
l=4.5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 220 60 0 1 {name=laRE2 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 220 120 0 1 {name=lzRE2 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lcQ3 sig_type=std_logic lab=repc}
C {devices/lab_pin.sym} 380 0 0 0 {name=lbQ3 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 420 0 0 1 {name=lsQ3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=leQ3 sig_type=std_logic lab=e3}
C {sg13g2_pr/rsil.sym} 420 90 0 0 {name=RE3
w=1e-6
l=4.5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 60 0 1 {name=laRE3 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 420 120 0 1 {name=lzRE3 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lcQ4 sig_type=std_logic lab=repc}
C {devices/lab_pin.sym} 580 0 0 0 {name=lbQ4 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 620 0 0 1 {name=lsQ4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 30 0 1 {name=leQ4 sig_type=std_logic lab=e4}
C {sg13g2_pr/rsil.sym} 620 90 0 0 {name=RE4
w=1e-6
l=4.5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 620 60 0 1 {name=laRE4 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 620 120 0 1 {name=lzRE4 sig_type=std_logic lab=vss}
