v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA lshv: 1.2 V to VDDH level shifter, one for each switched DAC cell (R5).} -700 -400 0 0 0.3 0.3 {}
T {MI1/MI2: local inverter on vdd, makes inb for MN2; near-minimum sizes,
PMOS twice the NMOS width for a centred trip point.} -255 -90 0 0 0.2 0.2 {}
T {MI2: inverter NMOS, see MI1.} -255 90 0 0 0.2 0.2 {}
T {MP1: sg13_hv_pmos 0.5/1.5 um, weak on purpose. R10: at mos_sf, -40 C, vdd 1.08 V, vddh 3.6 V
the pull-down must sink twice what the fully-on pull-up sources, both at vddh/2; there MP1
sources 47 uA against MN1's 164 uA: ratio 3.5, 3.0 with the keeper MK (make lshv-corners).
Long L, not a narrower W (0.5 um is near the kit minimum). It sets the rising edge:
10 ns at tt, 14 ns at worst into 0.15 pF (the 16 LSB switch gate is 0.105 pF).} 245 -330 0 0 0.2 0.2 {}
T {MP2: same as MP1 (symmetric latch).} 745 -330 0 0 0.2 0.2 {}
T {MN1: sg13_hv_nmos 4/0.45 um, ng = 2, minimum L. Its gate sees only vdd (1.08 V at worst),
little above the HV threshold, so W buys the margin: 3.5x MP1 at the R10 corner,
4.9x or more at the rest of the R10 set. sg13_hv is rated 3.3 V; vddh reaches 3.6 V.} 245 -30 0 0 0.2 0.2 {}
T {MN2: same as MN1 (symmetric delays), gate from the local inverter.} 745 -30 0 0 0.2 0.2 {}
T {MK: sg13_hv_pmos 0.5/10 um, gate on vss: a weak, always-on pull-up of outb (R26).
With VCC down (MN1, MN2 off) outb rises ahead of out as vddh comes up, MP2 stays off, and the
latch sits in the dump state (dump switch on, iout switch off): the DAC at 59 %.
A pull-down on out with its gate on vddh coupled the rail's ramp into out and set the wrong state.
Weak by its length: it adds to MP1 in the R10 contest (ratio_np counts both); it draws
3.0..6.9 uA from vddh while in = 1, the block's only static current.} 1045 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -640 -120 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -640 -80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -640 -40 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -640 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -640 40 0 0 {name=p5 lab=vddh}
C {devices/iopin.sym} -640 80 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=MI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=MI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP1
l=1.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MP2
l=1.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MK
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l25 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l27 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l28 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l1 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -320 -60 0 1 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -280 -90 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 90 0 0 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -320 120 0 1 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -280 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l9 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l11 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l12 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l14 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l15 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l16 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 180 0 0 1 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 0 0 1 {name=l22 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 720 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 sig_type=std_logic lab=vss}
