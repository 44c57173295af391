v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA sense: the header that opens for each trim decision, the low clamp and the comparator's input pair.} -420 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=top}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=trim_en}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=cmpp}
C {devices/iopin.sym} -400 -40 0 0 {name=p6 lab=cmpn}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=vss}
T {MH header: 3000 um / 0.13 um in 300 fingers: 0.85 ohm at 10 mA at ss_cold
(1.08 V, -40 C), 0.68 ohm at tt (run P0). R8: <= 1 ohm. On in use and while a
tried code settles in trim (SENSE held at VCC, the cells at their normal Vce
whatever the board hangs on the RF ports); off (trim_en high) only in each
decision's 300 ns window, when SENSE moves the way IREF - I_cells pushes it (R27).} -100 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH
l=0.13u
w=3000u
ng=300
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=trim_en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=top}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vcc}
T {MLC low clamp: an NMOS diode from vcc, off in normal operation (Vgs = 7 mV).
It sources the cells' excess when a tried code is too high, holding top about
0.45 V below vcc in a window, so the cells stay out of deep saturation
and VBIAS keeps its base current (R4). 100 um: 4 mA (code 31 against 10 mA)
at Vgs near 0.6 V. No upper clamp (R21): one within 0.15 V above the
threshold would carry at least 0.43 % of IREF there; top stops at the
tester's compliance, VCC + 0.15 V (R13). At the threshold (top = vcc) MLC
and the off header have no Vds and carry nothing.} 160 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MLC
l=0.13u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vcc}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {Comparator input pair (R27): the comparator reads the sign of SENSE - VCC
at the end of each decision's window, taking VCC at the header's source
(a Kelvin tap: at the threshold, IREF equal to the cells' current, the
header carries nothing and SENSE is VCC). RP, CP on SENSE and RN, CN on the
tap are matched: the StrongARM's kickback (its 36 um2 input gates) lands on
0.5 pF on both sides alike instead of on SENSE's 30 pF against a stiff rail,
which read as 3 mV of offset with the board's load on RFOUT (run X2).
R: 70 + 260 x 7.47/1.006 = 2.0 k (rppd), C: 18.2 um square cmim, 0.5 pF:
tau 1.5 ns with the gate, inside the 200 ns window.} 760 60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RP
w=1e-6
l=7.47e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 800 30 0 1 {name=l18 lab=cmpp}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CP
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l19 lab=cmpp}
C {devices/lab_pin.sym} 900 30 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RN
w=1e-6
l=7.47e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l21 lab=vcc}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l22 lab=cmpn}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CN
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l23 lab=cmpn}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l24 lab=vss}
T {CW_*: estimated wire capacitance (R16): 1 fF a device terminal on the net, plus 10 fF
on a port net for its route; none on supplies. Removed once this block is drawn.} -400 280 0 0 0.25 0.25 {}
C {devices/capa.sym} -400 400 0 0 {name=CW_top
m=1
value=13f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -400 370 0 1 {name=lw_topa sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -400 430 0 1 {name=lw_topb sig_type=std_logic lab=vss}
C {devices/capa.sym} -310 400 0 0 {name=CW_trim_en
m=1
value=11f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -310 370 0 1 {name=lw_trim_ena sig_type=std_logic lab=trim_en}
C {devices/lab_pin.sym} -310 430 0 1 {name=lw_trim_enb sig_type=std_logic lab=vss}
C {devices/capa.sym} -220 400 0 0 {name=CW_cmpp
m=1
value=12f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -220 370 0 1 {name=lw_cmppa sig_type=std_logic lab=cmpp}
C {devices/lab_pin.sym} -220 430 0 1 {name=lw_cmppb sig_type=std_logic lab=vss}
C {devices/capa.sym} -130 400 0 0 {name=CW_cmpn
m=1
value=12f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -130 370 0 1 {name=lw_cmpna sig_type=std_logic lab=cmpn}
C {devices/lab_pin.sym} -130 430 0 1 {name=lw_cmpnb sig_type=std_logic lab=vss}
