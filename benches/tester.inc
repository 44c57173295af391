* The tester around DEVRA in the transient benches (trim.sp, startup.sp): 50 ohm
* at the RF ports (the bias view passes DC only) and the whole circuit with its
* logic. Each deck drives the pins: TRIM_CLK (clk), RST_N (rst_n), TRIM_START
* (start), FUSE4..FUSE0 and FUSE_EN (fuse4..fuse0, fuse_en), and the IREF pin
* (iref), and gives the rails vcc and vddh.
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vcc vddh 0 clk start rst_n iref fuse4 fuse3 fuse2 fuse1 fuse0 fuse_en
+ code4 code3 code2 code1 code0 done err devra
