v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA replica: diode-connected npn13G2s that mirror the DAC current into the four gain cells.} -40 -400 0 0 0.3 0.3 {}
T {RE1..RE4: the gain cell's emitter unit, rsil w = 1 um, l = 4.5 um, 40 ohm, at the same current
(four Nx = 1 against the cells' sixteen, 0.625 mA each once trimmed to 10 mA): RE*I tracks.
One device is drawn beside each gain cell, so the centroids meet (R23).} 0 170 0 0 0.25 0.25 {}
T {No series resistor (removed in issue 11, for the low-frequency match): idac is vbias itself
(core.sch). The lines' base termination RTB (50 ohm, spice/lines_*.sp) returns to vbias; below the on-die Cdec's corner
(tens of MHz) RTB sees vbias's own impedance, which with the former RS (100 ohm rppd, idac to
vbias) was RS plus this diode, about 120 ohm: the input match and the gain at low frequency
moved (+3 dB of gain, S11 near -5 dB; design notes, issue 11). Without RS, vbias is this node:
four Nx = 1 at 0.625 mA (trimmed), each 1/gm about 41 ohm + RE 40 ohm, about 20 ohm in all.
The DAC drives it; the cells' base current (5 to 36 uA over the corners at code 16, run LB2)
leaves it through RTB and RB. tau = 20 ohm x Cdec 76 pF = 1.5 ns on die; with the board's
1 nF on vbias (2 ohm in series) about 24 ns: a trim step's 400 ns (SETTLE_CYCLES = 4
at 10 MHz) is about 17 such tau.} 900 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=idac}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lcQ1 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} -20 0 0 0 {name=lbQ1 sig_type=std_logic lab=idac}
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=lcQ2 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 180 0 0 0 {name=lbQ2 sig_type=std_logic lab=idac}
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=lcQ3 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 380 0 0 0 {name=lbQ3 sig_type=std_logic lab=idac}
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=lcQ4 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 580 0 0 0 {name=lbQ4 sig_type=std_logic lab=idac}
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
