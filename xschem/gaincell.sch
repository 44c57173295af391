v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA gain cell: one common-emitter tap of the distributed amplifier.} -420 -300 0 0 0.3 0.3 {}
T {Q1..Q4: four npn13G2 Nx = 1 in parallel, 0.625 mA each (2.5 mA a cell), not one Nx = 4:
the same C_be, C_ce and fT within a few %, but four of the kit's per-instance
area draws (10 % sigma each): cells-to-replica sigma 3.2 % against 3.9 %
at ss_cold (24 seeds, HBT mismatch only, R20).} 0 -170 0 0 0.25 0.25 {}
T {RE1..RE4: rsil w = 1 um, l = 4.5 um, 40 ohm each (9 ohm of contacts + 7 ohm/sq x 4.5/1.01),
the replica's unit: RE*Ic = 25 mV = re at 0.625 mA, so an emitter-area error
reaches the current at half strength. 0.63 mA/um of rsil width.} 0 170 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -100 0 1 {name=p1 lab=b}
C {devices/iopin.sym} -300 -70 0 1 {name=p2 lab=c}
C {devices/iopin.sym} -300 -40 0 1 {name=p3 lab=vss}
T {RB: base stopper, rsil 9 ohm of contacts + 7 ohm/sq x 10.24/1.01 = 80 ohm.
Without it the input shows negative resistance near the base-line cut-off
(|S11| > 1 at 42-48 GHz, mu down to -2 at tt); 40 ohm left mu at -1.4 at
ff_cold; 80 ohm gives mu_min 1.57 there for 0.3 dB of S21 at 10 GHz.
Base current 5 uA: 0.4 mV of drop. The base pad that sets C_G is in the
lines (make synth, R9): its size follows from the measured C_be.} -420 160 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} -100 0 0 0 {name=RB
w=1e-6
l=10.24e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -100 -30 0 1 {name=laRB sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -100 30 0 1 {name=lzRB sig_type=std_logic lab=bi}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=lcQ1 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 80 0 0 0 {name=lbQ1 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 120 0 0 1 {name=lsQ1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 30 0 1 {name=leQ1 sig_type=std_logic lab=e1}
C {sg13g2_pr/rsil.sym} 120 90 0 0 {name=RE1
w=1e-6
l=4.5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 120 60 0 1 {name=laRE1 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 120 120 0 1 {name=lzRE1 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 -30 0 1 {name=lcQ2 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 240 0 0 0 {name=lbQ2 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 280 0 0 1 {name=lsQ2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 30 0 1 {name=leQ2 sig_type=std_logic lab=e2}
C {sg13g2_pr/rsil.sym} 280 90 0 0 {name=RE2
w=1e-6
l=4.5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 60 0 1 {name=laRE2 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 280 120 0 1 {name=lzRE2 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=lcQ3 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 400 0 0 0 {name=lbQ3 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 440 0 0 1 {name=lsQ3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 30 0 1 {name=leQ3 sig_type=std_logic lab=e3}
C {sg13g2_pr/rsil.sym} 440 90 0 0 {name=RE3
w=1e-6
l=4.5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 440 60 0 1 {name=laRE3 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 440 120 0 1 {name=lzRE3 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 580 0 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 600 -30 0 1 {name=lcQ4 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 560 0 0 0 {name=lbQ4 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 600 0 0 1 {name=lsQ4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 30 0 1 {name=leQ4 sig_type=std_logic lab=e4}
C {sg13g2_pr/rsil.sym} 600 90 0 0 {name=RE4
w=1e-6
l=4.5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 60 0 1 {name=laRE4 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 600 120 0 1 {name=lzRE4 sig_type=std_logic lab=vss}
