# DEVRA core: the drawn block

The core is the project's one drawn cell: the four gain cells, the replica,
the vbias buffer (R31), dac5 with its seven level shifters, and dacref, the
DAC's reference. Source:
`layout/core.tcl` (Magic, batch), schematic `xschem/core.sch` (the single
source of the core; `build/netlist/core.spice`), sign-off `signoff/core.toml`
(kind analog). `make layout` writes `build/layout/core.gds` in about 6 s;
`make layout-png` draws the three plots below from it (run LY10; the
dacref plot is LB9's, nothing in its window moved).

![core](core_layout.png)

The DAC beside the row (unit array with CREF above, the cell-node buses, the
switch pairs (the fixed cell's MSF and MDF first, at the left), the level shifters at the bottom; dacref's HBT array at the
right, over the buses):

![DAC](core_dac.png)

dacref: the Delta-Vbe array and QC1..4 over the DAC's buses (left), the M4
channel that carries its nets, and the extension past the DAC's right edge
(MP1..MP4 and MS1 above the channel, CC at the right; the NMOS mirror, MF, MC,
MS2, MS3 and the three rppd below):

![dacref](core_dacref.png)

## The vbias buffer and the split replica (R31)

xschem/vbuf.sch is drawn over the row's buses between site 4 and the DAC,
x 334 to 375.6, y 38.3 to 50.6 (41.6 x 12.3 um; the npn cut's ring reached
y 56.6), in one p+ ring: RCR (rppd 6 x 6.84 um), MF (sg13_hv_nmos, 16
fingers of 5/0.45 um, Magic's generator) and RSK (rppd 2 x 6.9), left to
right, the resistors upright with their EXTBlock marker cells. MF (x 345.2
to 358.8, centre y 43.3) stands in an hv p+ ring of its own, 0.7 um round
the device so that its thick oxide and the ring's are one region, tied on
Metal1 to the buffer's ring below it. It carries about 1.5 mA into the vbias
bus's decoupling, so it stands just over the bus: its nine source stripes
(four via1 each) are on one Metal2 plate as wide as the device (13.5 um),
carried straight down onto the bus (3.7 um from the diffusion to the bus's
edge) with via2 rows over its whole width; its eight drain stripes (four
via1 each) on a Metal2 strap with via2 rows to a Metal3 plate (1.9 um)
carried right into the DAC's vddh riser. Its gate bar has eight via1 onto a Metal2 plate up to
the rep line (Metal3, 2 um, y 46.9 to 48.9), which starts on RCR's top head
plate and ends on the rep drop (Metal2, 2 um). RCR grew downwards (its top
head stays at y 47.1, under the rep plate): its bottom head goes down on a
5.9 um Metal2 plate to a via2 and via3 row just over the vbias bus and onto
the repc bus. RSK's bottom head drops onto the vbias bus, its top head to a
vss drop (Metal2, x 373.5) that also ties the ring. Each head of RCR has the
generator's via1 cuts and a via2 row of the head's width. In each site the
replica's bars are apart, no device moved (R C | C R | R C | C R kept, so
the centroid is still the cells'): the base bar leaves on its outer side up
to the vbias bus (Metal3), the collector bar on its inner side (0.8 um, two
via1 cuts) up to Metal4 under the vbias bus and onto the repc bus (Metal4, y
35.3 to 36.7, over the vbias bus from site 1's replica to site 4's). The
DAC's iout bus (Metal4) does not meet vbias: it comes down at x 371 to the
idac pin; rep, vbias and idac leave side by side on the bottom edge (x 367,
362, 371), rep and idac for the ammeter that joins them outside. The
outline did not grow: 839.42 x 91.5 um, 76,807 um2 (run LY7). (The first
cut drew an npn13G2 follower with a collector resistor, runs LY3 to LY6;
its transients failed in simulation, xschem/vbuf.sch.)

The repc bus over the vbias bus shields the c straps from it, all but its
fringe past the bus's edges: 0.068 fF to each c strap, which raised the
drawn cell's C_ce (make synth's first tap) from 42.852 to 42.906 fF, so the
lines' views would no longer be those committed (beside the vbias bus on
Metal3 it was 43.214 fF). Under each c strap (xc +- 3 um) the vbias bus is
narrowed by 0.24 um on each side, which takes as much off the strap's
coupling to vbias (0.372 to 0.311 fF): C_ce is 42.852 fF again, C_be, C_bc
and gm unchanged, and `make synth`'s views equal the committed ones (run
LY2; design notes, "The repc bus and the taps' C_ce").

| figure | value | made by |
|---|---|---|
| DRC (kit's KLayout deck) | 0 errors | LY7 |
| LVS | match, 238 devices and 20 ports; netgen 157 devices and 83 nets each side (159 and 85 with the npn follower: MF for QF, RC and RBF, and no nets xbuf_cf, xbuf_bf); MF extracted as 16 fingers of w 5 um, l 0.45 um, RCR as w 6 um, l 6.84 um | LY7 |
| outline | 839.42 x 91.5 um, 76,807 um2, unchanged | LY7 |
| wiring capacitance | 2553 fF in all (2534 with the npn follower); vbias 101.2 fF (88.9), repc 68.7 fF (41.9 of it to vbias), idac 77.4 fF, rep 25.7 fF (12.2), c1 9.9 fF and b1 4.3 fF as before | LY7, summed from build/extracted/core.spice |
| `core_mirror.ratio`, code 16 | 3.984 tt, 3.863 ss_hot, 3.893 ss_cold, 4.115 ff_cold (row 3.75 to 4.23: met); ratio_full 4.081, 3.914, 3.982, 4.280; DAC at code 16 (iout_ma) 2.760, 2.522, 2.475, 3.030 mA; vbias 0.885, 0.852, 0.938, 0.924 V; rep 1.902, 1.938, 2.040, 1.871 V; every operating point direct (gmin stepping, no transient fallback) | LY8 |
| the replica emitter fault (tests/faults/replica_emitter_unit_short.patch), extracted | 3.733 tt, 3.613 ss_hot, 3.668 ss_cold, under the row's 3.75 (caught); 3.864 ff_cold (inside) | LY9 |
| the missing emitter via (tests/faults/core_missing_emitter_via.patch) | LVS fails: 84 nets against 83, port vss lacks 1 rsil end (caught) | LY9 |

## Figures (before R31)

Since issue 11's change for the low-frequency match the replica has no
series resistor RS (100 ohm rppd): the replica node is vbias itself (design
notes, "The replica without RS"). The figures below are of the core without
RS (runs LB1 to LB6 in docs/runs.md); the former ones, with RS, in brackets.

| figure | value | made by |
|---|---|---|
| outline | 839.4 x 91.5 um, 76,807 um2 (`core.area_um2`; the same with RS: the DAC was not moved, so every pin keeps its place; 814.6 x 91.5 um, 74,540 um2 before XLF and MDF, R26) | `signoff run signoff/core.toml` (LB6) |
| DRC (kit's KLayout deck) | 0 errors | LB1, LB6 |
| LVS (Magic, netgen) | match, 18 ports; netgen counts 152 devices and 80 nets on each side (153 and 81 with RS; 145 devices before XLF and MDF) after parallel units are merged and the shorted dummies (the DAC's 36 MOS, the mirror's 4 MOS, the array's 8 HBT) are dropped | LB1, LB6, build/signoff/core/cells/core/netgen.out |
| wiring capacitance | 2438 fF in all (`core.wiring_fF`; 2441 with RS, 2289 before XLF and MDF); b1..b4 4.3 fF each, c1..c4 9.9 fF each, vg 419 fF, vbias 121 fF (the former idac bus: idac 119 fF and vbias 4 fF with RS), xref_g 181 fF, xref_c 128 fF, xdac_ckf 208 fF, xdac_swf 46 fF | `signoff extract signoff/core.toml core` (LB1), summed from build/extracted/core.spice |
| `core_mirror.ratio`, code 16 | 4.012 tt, 3.852 ss_hot, 3.959 ss_cold, 4.161 ff_cold (row: 3.61 to 4.23; with RS 3.927, 3.695, 3.878, 4.127) | LB2, LB6 (with the bench's probe of the replica node moved to the vbias pin: see the note below) |
| ratio at code 31 with half | 3.992 tt, 3.815 ss_hot, 3.940 ss_cold, 4.155 ff_cold (with RS 3.891, 3.634, 3.845, 4.112) | same runs (`ratio_full`) |
| DAC output at code 16 (dacref inside) | 2.759 mA tt, 2.574 ss_hot, 2.423 ss_cold, 2.959 ff_cold (as with RS) | same runs (`iout_ma`) |
| cells' base current out of the vbias pin, code 16 | 16.3 uA tt, 36.2 ss_hot, 12.9 ss_cold, 5.2 ff_cold | same runs (`irs_ma`) |
| time | `make layout` 4 s; `signoff run signoff/core.toml` 44 s with its two [[fault]] entries (LB6) | `time` |

dacref's R1 and R2 were redrawn at 23.2 and 31.3 um (from 20 and 35.3 um)
for the fused current's temperature tilt (R29, design notes): their top
heads stay where they were (y 38.0 and 38.15), the bottom heads move, no
other shape moves. Outline, DRC (0 errors), LVS (match, 152 devices and 80
nets) and the wiring capacitance (2438 fF in all; vg 419, xref_g 181, xref_c
129 fF) are as above (runs LD1, LC2); the mirror row gives 4.012 tt, 3.853
ss_hot, 3.958 ss_cold, 4.160 ff_cold, the DAC at code 16 2.774, 2.541,
2.494 and 3.044 mA (LC2: the reference now tilts less, so the two -40 C
corners give 2.9 % more than above, ss_hot 1.3 % less and tt 0.5 % more).

The schematic gives 4.012 tt, 3.852 ss_hot, 3.959 ss_cold, 4.161 ff_cold with
the same bench (`signoff sim signoff/core.toml core_mirror --corner X
--schematic`, LB3): with capacitance alone extracted, the layout moves no DC
figure. Without RS the ratio rose by 2.2 % at tt, 4.2 % at ss_hot, 2.1 % at
ss_cold and 0.8 % at ff_cold: the cells' base current no longer drops 100 ohm
x I_B (0.5 to 3.6 mV over the corners) on RS, so the cells' bases stand that much higher
against the replica's. The ratio's low end at ss_hot is still the
schematic's: low beta makes the sixteen cells' base current a larger share of
the DAC's current, taken from the replica's, and it drops on RTB and RB. The
band (3.61 to 4.23) was set from the spread with RS (3.70 to 4.13) and is not
this file's to move; with it, the replica emitter fault is caught at ss_hot by
0.002 (3.608 against 3.61, LB4; 3.47 with RS).

Note: benches/core_mirror.sp and benches/model_bias.sp read the replica node
as v(xcore.idac), an inner net that no longer exists (the node is the vbias
pin, v(vbc) in both decks). Unchanged, the core bench stops with "vw equals
what?" and the row gives no value (LB7); runs LB2, LB4 and LB6 were made in a
scratch copy with those six probes read as v(vbc), nothing else changed.

## Pins (labels on metal in the top cell; um from the lower-left corner)

| pin | metal | place |
|---|---|---|
| b1 b2 b3 b4 | Metal2 | bottom edge, x = 27, 127, 227, 327 (each cell's x) |
| c1 c2 c3 c4 | Metal2 | top edge, x = 27, 127, 227, 327 |
| vbias | Metal2 | bottom edge, x = 362 (the vbias bus's drop beside site 4, where RS stood) |
| rep | Metal2 | bottom edge, x = 367, 2 um wide (RCR's top head and MF's gate, R31) |
| idac | Metal2 | bottom edge, x = 371, 1.2 um wide (the DAC's iout bus, R31) |
| vss | Metal3 | left edge, the vss bus (y 3 to 9) |
| vddh, vdd | Metal3 | bottom edge, x = 378.0, 379.2 |
| code4 code3 code2 code1 code0 half | Metal3 | bottom edge, x = 432.0, 479.7, 527.5, 575.2, 623.0, 670.8 |

vg is no port any more: dacref sinks it inside.

## Inner nets labelled for probes (labels, not ports)

| net | metal | place | name in build/extracted/core.spice |
|---|---|---|---|
| the iout switches' gates (lshv outb) | Metal2 | y = 17.05, x = 380.7, 432.1, 479.8, 527.6, 575.3, 623.1, 670.9 | xdac_swf xdac_sw4 xdac_sw3 xdac_sw2 xdac_sw1 xdac_sw0 xdac_swh |

A bench probes them as v(xcore.xdac_sw4). Since R31 the DAC's output is the
idac pin and rep (the buffer's input) a pin of its own; the replica's
collectors are the inner net repc. The extracted
netlist names every inner net from the schematic (x1/n becomes x1_n) whether
or not it is labelled; the labels are text only, and the core's ports are the
20 above.

## Floorplan (R23)

- Four sites at the lines' 100 um tap pitch. In each, the cell's four
  npn13G2 (Nx = 1, 8 um apart) and one replica npn13G2 stand in one row,
  each over its own 40 ohm rsil emitter unit; the replica is left of the cell
  in sites 1 and 3 and right of it in 2 and 4 (R C | C R | R C | C R), so the
  replica's centroid is the cells' (x = 177 both). The 80 ohm base stopper
  stands on the other side. A p+ ring surrounds each site; b comes up from the
  bottom edge to RB, c goes from the joined collectors to the top edge, the
  replica's base goes up to the vbias bus (Metal3, y 35 to 37) and its
  collector to the repc bus (Metal4 over it, R31); the vbias pin comes down
  from the vbias bus on Metal2 at x = 362, where RS stood in a p+ ring of its
  own before issue 11's change. The emitter units go down to the vss bus
  (Metal3).
- the vbias buffer (R31) over the buses between site 4 and the DAC (above).
- dac5 beside the row (x from 377): its 58 unit PMOS (16u/1u, ng = 4, one by
  one), the quarter (MFQ) and the half (MH) in a 10 x 6 array of slots in a
  ring of 36 dummies (gate, source and drain on vddh), the binary cells'
  units in pairs of slots point-symmetric about the array's centre, the pairs
  dealt out so that each cell's units spread over the radii; not all cells are
  centred: the LSB's one unit is paired with a fixed-cell unit, one of the
  fixed cell's 23 units is unpaired, and the half and the quarter (MH, MFQ)
  pair with each other; an n+ ring and a tie
  bar across the middle. Each slot's drain goes up to its cell's track
  (Metal3) and down to the cell-node buses (Metal4); CREF (45 x 45 um
  cap_cmim) beside the array; the switch pairs in wells of their own on their
  cell node; the seven lshv under them, each under its pair. The fixed cell's
  column (R26) is the first: MSF and MDF (23 fingers of 4.045 um each) over
  XLF, whose input comes up on Metal3 from the vdd rail (no pin); it made the
  DAC 24.8 um wider. Each lshv now has
  seven devices: MK (0.5/10 um, gate on vss) stands in the hv PMOS group
  beside MP1 and MP2 (one n-well, one thick-oxide region), its gate on a vss
  gate track (Metal2, y = 17.75) joined up from the vss rail; each lshv is
  9 um wider than before, the DAC 54 um.
- dacref, right of CREF over the buses (x 552 to 693) and in an extension
  past the DAC's right edge (x 721 to 839):
  - the Delta-Vbe pair in a 4 x 11 array of npn13G2, 8 um by 8.5 um: the
    outer columns are 8 dummies (C, B, E shorted), the 4 x 9 inside hold
    QA1..QA4 in rows 2 and 3 of the four and columns 4 and 6 of the nine, so
    the QA's centroid is the array's centre, and so is QB1..QB32's.
    Each row has its base line (Metal1, a), f line (Metal2, QB collectors) and
    e2 line (Metal2, QB emitters); QA's collector joins its base on Metal1 and
    its emitter goes up to a vss line (Metal4) on its row. One p+ ring.
  - QC1..QC4 in a row in a p+ ring of their own, beside the array.
  - a channel of ten Metal4 lines (a f e2 g c d e mfd s vss, y 41.4 to 48.6)
    under the HBTs, from x 553 to the right edge; each terminal comes down or
    up to its line on Metal3. The extension's upper devices use a second,
    short channel (y 50.2 to 54.2) joined to the first at x 721 to 727, so
    that no Metal3 line from above meets one from below.
  - the NMOS mirror: MNA1, MNA2 and MNB1..MNB12 (4/4 um units) in two rows of
    nine, D B B B A B B B D, the A's in the middle of both rows (common
    centroid, 6 B's on each side), in one hv p+ ring; MF, MC, MS2, MS3 each in
    a ring of its own above it; R2, R1, RD (rppd, 2 um wide) upright in one
    p+ ring; MP1..MP4 (16/8 um, ng = 2) abutting in one n-well with an hv n+
    ring, MS1 (0.5/20 um) in a well of its own under them; CC (26 x 26 um
    cap_cmim) at the right end.
  - supplies: vddh is the vddh line (Metal4, y = 90.3) carried on to the right
    edge; vss is the riser (Metal3) at the DAC's right edge, from the vss bus
    to the channel's vss line; iref is the vg bus (Metal4, y = 38.5) carried
    on to RD.

## Not covered

- The vbias buffer dissipates about 7.2 mW at tt, code 16 (MF 1.5 mA over
  2.4 V, RSK 1.3 mW, RCR 2.3 mW, worked by hand from LY8's vbias and DAC
  current and RSK's 0.6 kohm since LY11) 20 to 45 um from site 4's replica and
  cells; it warms both, and its share in the mirror is not simulated.
- Thermal coupling between devices is not simulated: the inner cell HBTs
  have two neighbours 8 um away, the replica one (the end of its row), so the
  cells run warmer than the schematic says. Dummy HBTs at the row ends would
  even this out. dacref's HBTs run at 0.7 to 5 uA (selft = 0 in its
  schematic).
- Wire resistance is not extracted (parasitics = "c"): the vddh rails of the
  unit array (1 um Metal2, fed from both sides), the vss bus and dacref's
  0.4 um channel lines are not in any figure.
- Antenna rules and density are not checked (`signoff help drawn`).
- Current density (electromigration) is not checked against the kit's rules:
  the vss bus (6 um Metal3) carries all of the cells' current, each cell's
  collector strap (1 um Metal2) 2.7 mA at tt, code 16 (up to about 3.75 mA at
  code 31 with half), each emitter one via2 cut of 0.68 to 0.95 mA, the iout
  bus (0.8 um Metal4) the DAC's output; since R31 the rep line (2 um Metal2
  and Metal3) and RCR's heads carry the DAC's output, up to 3.9 mA, and the
  repc bus (1.4 um Metal4) up to three replicas' share of it (about 2.9 mA)
  between sites 3 and 4 (figures from the core bench, run by
  the review of issue 6, not from a current-density rule).
- At ff_cold the core bench's replica-off operating point (code 31) converged
  only through ngspice's transient fallback after gmin and source stepping
  failed, so the code-31 ratio at ff_cold (ratio_full, 4.112) rests on it; the
  row's figure (code 16) does not.
- The in-core tap feeds (b about 31 um: 18 um along the bottom edge and 13 um
  up to RB; c 65 um; 1 um Metal2): their capacitance is in the cell that
  `make synth` reads from the extracted core (run I5), their inductance is in
  no view (Magic extracts no L). The 50 um TopMetal1 feeds outside the core in
  the lines' views are an assumed length, not taken from a drawn floorplan.
- dacref's mismatch on the drawn core (its common centroid) is not simulated:
  the core bench runs without mismatch.
