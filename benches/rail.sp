DEVRA bias rail: the cells' current at code 16 from VDDH 3.0 to 3.6 V (R12), bias view
.include ../spice/lines_bias.sp
.include ../spice/devra_analog.sp

vcc  vcc  0 pwl(0 0 0.2u {vdd})
* stepped in a transient from zero, not swept from an operating point: with VDDH
* up the operating point failed at some corners (design notes). The row spans the
* rail's whole range at every corner, so the corner's {vddh} is not used.
vddh vddh 0 PWL(0 0 0.5u 3.0 3u 3.0 3.1u 3.3 5.5u 3.3 5.6u 3.6 8u 3.6)
* code 16 in normal operation, as at_code.inc
vb4 code4 0 {vdd}
vb3 code3 0 0
vb2 code2 0 0
vb1 code1 0 0
vb0 code0 0 0
vhf half 0 0
vten trim_en 0 0
vck cmp_clk 0 0
rin rfin 0 50
rout rfout 0 50
xan rfin rfout vcc vddh 0 iref trim_en cmp_clk cmp code4 code3 code2 code1 code0 half devra_analog

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(v.xan.vic1) i(v.xan.vic2) i(v.xan.vic3) i(v.xan.vic4) v(vddh)
tran 5n 8u 0 5n uic
let ic = i(v.xan.vic1) + i(v.xan.vic2) + i(v.xan.vic3) + i(v.xan.vic4)
* the last 0.5 us of each hold
meas tran i30 avg ic from=2.5u to=3u
meas tran i33 avg ic from=5u to=5.5u
meas tran i36 avg ic from=7.5u to=8u
let rail_pct = 100 * abs((i36 - i30) / i33)
let i_30_ma = 1000 * i30
let i_33_ma = 1000 * i33
let i_36_ma = 1000 * i36
print rail_pct i_30_ma i_33_ma i_36_ma
.endc
.end
