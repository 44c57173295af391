Unilateral 2-port with a 50 ps line: S11 = 1/3, S22 = exp(-j 2 w 50p)/3, S12 = 0, S21 = -(40/9) exp(-j w 50p), mu = 3, group delay 50 ps
* Hand answers (tests/test_sp.py): port 1 sees r1 = 100 ohm, S11 = (100-50)/150.
* v(a) = 2/3 of the source EMF; g1 drives r2 || the matched line (100 || 50
* = 33.3 ohm), so S21 = 2 v(c)/EMF = -0.1 * (2/3) * 33.3 * 2 = -40/9 (12.96 dB)
* delayed by the line. Port 2 sees r2 through the line: |S22| = 1/3 with
* twice the line's delay. Unilateral: mu = 1/|S22| = 3 at every frequency.
* The sweep and wrdata line are benches/sp.sp's.
vp1 a 0 dc 0 ac 1 portnum 1 z0 50
r1 a 0 100
g1 b 0 a 0 0.1
r2 b 0 100
t1 b 0 c 0 z0=50 td=50p
vp2 c 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 600 0.1G 60G
set wr_singlescale
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
