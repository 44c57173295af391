* The tester around DEVRA in the transient benches: 50 ohm RF loads and the whole circuit with its logic.
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vcc vddh 0 clk start rst_n iref fuse4 fuse3 fuse2 fuse1 fuse0 fuse_en
+ code4 code3 code2 code1 code0 done err devra
