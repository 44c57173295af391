* DEVRA core: the part that will be drawn (issue 2 delivers it as schematic).
* Four gain cells, the replica that mirrors into them, and the bias DAC.
* Ports: b1..b4 c1..c4 (line taps), vbias (base-line termination node),
*        vddh (bias rail), vdd (core/logic rail), vss, code4..code0 half (1.2 V logic).
.subckt core b1 b2 b3 b4 c1 c2 c3 c4 vbias vddh vdd vss code4 code3 code2 code1 code0 half
* four taps, 2.5 mA each at code 16 (10 mA = IREF)
xg1 b1 c1 vss gaincell
xg2 b2 c2 vss gaincell
xg3 b3 c3 vss gaincell
xg4 b4 c4 vss gaincell
* replica: 4 emitters against the cells' 16, mirror ratio 4; feeds vbias through
* its 100 ohm series resistor; vbias reaches the bases through the base line's RTB
xrep idac vbias vss replica
* 5-bit DAC, 2.5 mA into the replica at code 16, 59..138 % over the code range
xdac vddh vdd vss code4 code3 code2 code1 code0 half idac vg dac5
* stand-in for dacref until it lands: the resistor dac5 drew its reference
* through (rppd 1 x 32.75 um from vg to vss, about 0.253 mA at tt), moved out
* of dac5 unchanged
xrref vg vss vss rppd w=1e-6 l=32.75e-6 m=1 b=0
.ends core
