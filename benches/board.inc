* The board in use: a 50 ohm source on RFIN and a 50 ohm load on RFOUT, behind
* the off-die coupling capacitors of the lines (each charges at power-up).
rin rfin 0 50
rout rfout 0 50
