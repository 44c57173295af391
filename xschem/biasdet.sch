v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEVRA biasdet: bias-good for the trim logic (R28). High while the replica
node vbias is up, so the logic can hold a search off until the bias has
come up and settled; low while VDDH (and with it the DAC and vbias) is down.} -420 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vcc}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vbias}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=bias_ok}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
T {MN1 senses vbias (0.85 to 0.95 V when biased, 0 V without VDDH) against
MP1's weak pull-up: n1 falls once MN1 carries more than MP1, at a vbias a
little over MN1's threshold (about 0.45 V): half of vbias at its lowest
corner. 2 um / 1 um: a gate of about 16 fF on vbias (76 pF on die), no DC load.} -100 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MP1 pull-up: 0.5 um / 20 um, gate at vss: about 0.5 uA at tt, the
detector's whole standing current; with MN1 its trip point moves little
with VCC.} 160 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vcc}
T {MP2, MN2: an inverter, n1 to bias_ok, at the core rail; it drives the
logic's input pin only.} 460 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=vcc}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=bias_ok}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=bias_ok}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {CW_*: estimated wire capacitance (R16, docs/wire-loads.md): 1 fF a device
terminal on the net, plus 10 fF on a port net for its route; none on supplies.} -400 280 0 0 0.25 0.25 {}
C {devices/capa.sym} -400 400 0 0 {name=CW_vbias
m=1
value=11f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -400 370 0 1 {name=lw_vbiasa sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -400 430 0 1 {name=lw_vbiasb sig_type=std_logic lab=vss}
C {devices/capa.sym} -310 400 0 0 {name=CW_n1
m=1
value=4f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -310 370 0 1 {name=lw_n1a sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -310 430 0 1 {name=lw_n1b sig_type=std_logic lab=vss}
C {devices/capa.sym} -220 400 0 0 {name=CW_bias_ok
m=1
value=12f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -220 370 0 1 {name=lw_bias_oka sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} -220 430 0 1 {name=lw_bias_okb sig_type=std_logic lab=vss}
