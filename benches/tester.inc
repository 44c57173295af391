* DEVRA with its logic in the transient benches. The RF ports are the board
* side of the off-die coupling capacitors (spice/lines_*.sp): the trim bench
* leaves them open, as the trim procedure states; the start-up bench, the
* board in use, adds its 50 ohm source and load (board.inc).
xdut rfin rfout vcc vddh 0 clk start rst_n iref fuse4 fuse3 fuse2 fuse1 fuse0 fuse_en
+ code4 code3 code2 code1 code0 done err devra
