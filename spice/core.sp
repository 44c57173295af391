* DEVRA core: the part that will be drawn (issue 2 delivers it as schematic).
* Four gain cells, the replica that mirrors into them, the bias DAC and its reference.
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
* 5-bit DAC, 2.5 mA into the replica at code 16, 59..138 % over the code range;
* its gate reference vg is fed by dacref's current sink (R12)
xdac vddh vdd vss code4 code3 code2 code1 code0 half idac vg dac5
* the DAC's reference: 280 uA at tt out of vg, independent of vddh (PTAT + CTAT)
xref vddh vg vss dacref
.ends core
