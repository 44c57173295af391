* DEVRA in normal operation, without IREF, at a code given as DC sources.
vcc  vcc  0 {vdd}
vddh vddh 0 {vddh}
* .param c4..c0 of the including deck, 0 or 1
vb4 code4 0 {c4*vdd}
vb3 code3 0 {c3*vdd}
vb2 code2 0 {c2*vdd}
vb1 code1 0 {c1*vdd}
vb0 code0 0 {c0*vdd}
vhf half 0 0
* header on, comparator idle
vten trim_en 0 0
vck cmp_clk 0 0
