* run at tt, 1.2 V, 27 C
.lib /models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.include cells.spice
.subckt lines a b
r1 a b 1
.ends lines
.param tread=1
vcc vcc 0 {vdd}
.control
tran 1n 1u
.endc
.param vdd=1.2
.param vddh=3.3
.param rsrc=50
.param tread=0
.end
