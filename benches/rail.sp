DEVRA bias rail: the cells' current at code 16 from VDDH 3.0 to 3.6 V (R12), bias view
.include ../spice/lines_bias.sp
.include ../spice/devra_analog.sp

* code 16 in normal operation: at_code.inc's sources, its rails at {vdd} and {vddh}
.param c4=1
.param c3=0
.param c2=0
.param c1=0
.param c0=0
.include at_code.inc

* Stepped in a transient from zero, not swept from an operating point: with VDDH
* up the operating point failed at some corners (design notes). The row spans the
* rail's whole range at every corner, so the corner's {vddh} is not used: the
* circuit's rail pins sit behind sources in series with at_code.inc's rails that
* take the rail's value off and add the steps. The pins see VCC 0 to {vdd} in
* 0.2 us, VDDH 0, 3.0 V from 0.5 us, 3.3 V from 3.6 us, 3.6 V from 6.1 us to 8.5 us
* (the first hold 0.5 us longer since issue 11: vbias charges its board
* capacitor at power-up, run L16).
vstepc vcc_pin vcc pwl(0 {-vdd} 0.2u 0)
vsteph vddh_pin vddh pwl(0 {-vddh} 0.5u {3.0-vddh} 3.5u {3.0-vddh} 3.6u {3.3-vddh}
+ 6u {3.3-vddh} 6.1u {3.6-vddh} 8.5u {3.6-vddh})
* the RF ports open (1 Gohm, a DC path): the row is the bias at a fixed code;
* the coupling capacitors' charge at power-up is the start-up bench's
rin rfin 0 1e9
rout rfout 0 1e9
xan rfin rfout vcc_pin vddh_pin 0 iref trim_en cmp_clk cmp code4 code3 code2 code1 code0 half bias_ok devra_analog

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(v.xan.vic1) i(v.xan.vic2) i(v.xan.vic3) i(v.xan.vic4) v(vddh_pin)
tran 5n 8.5u 0 5n uic
let ic = i(v.xan.vic1) + i(v.xan.vic2) + i(v.xan.vic3) + i(v.xan.vic4)
* the last 0.5 us of each hold
meas tran i30 avg ic from=3u to=3.5u
meas tran i33 avg ic from=5.5u to=6u
meas tran i36 avg ic from=8u to=8.5u
let rail_pct = 100 * abs((i36 - i30) / i33)
let i_30_ma = 1000 * i30
let i_33_ma = 1000 * i33
let i_36_ma = 1000 * i36
print rail_pct i_30_ma i_33_ma i_36_ma
.endc
.end
