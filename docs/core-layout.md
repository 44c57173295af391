# DEVRA core: the drawn block

The core is the project's one drawn cell: the four gain cells, the replica
and dac5 with its six level shifters (dacref joins it later). Source:
`layout/core.tcl` (Magic, batch), schematic `xschem/core.sch`, sign-off
`signoff/core.toml` (kind analog). `make layout` writes
`build/layout/core.gds` in about 4 s; `make layout-png` draws the two plots
below from it.

![core](core_layout.png)

The DAC beside the row (unit array with CREF above, the cell-node buses, the
switch pairs, the level shifters at the bottom):

![DAC](core_dac.png)

## Figures

| figure | value | made by |
|---|---|---|
| outline | 622.8 x 91.5 um, 56,988 um2 (`core.area_um2`) | `signoff run signoff/core.toml` |
| DRC (kit's KLayout deck) | 0 errors | `signoff run signoff/core.toml --only drc` |
| LVS (Magic, netgen) | match; 560 extracted devices (fingers one by one; the 36 dummies are dropped by the comparison) | `signoff run signoff/core.toml --only lvs` |
| wiring capacitance | 1348 fF in all (`core.wiring_fF`); b1..b4 4.3 fF each, c1..c4 9.9 fF each, vg 397 fF, idac 106 fF | `signoff extract signoff/core.toml core`, summed from build/extracted/core.spice |
| `core_mirror.ratio`, code 16 | 3.937 tt, 3.702 ss_hot, 3.876 ss_cold, 4.131 ff_cold (row: 3.61 to 4.23) | `signoff run signoff/core.toml` |
| ratio at code 31 with half | 3.905 tt, 3.642 ss_hot, 3.843 ss_cold, 4.122 ff_cold | same runs (`ratio_full`) |
| DAC output at code 16, vg sunk by 0.253 mA | 2.498 mA tt, 2.490 ss_hot, 2.490 ss_cold, 2.506 ff_cold | same runs (`iout_ma`) |
| time | `make layout` 4 s; `signoff run signoff/core.toml` 27 s | `/usr/bin/time` |

The extracted core and its schematic give the same ratio to 0.01 % (`signoff
sim signoff/core.toml core_mirror --schematic`): with capacitance alone
extracted, the layout moves no DC figure. The ratio's low end at ss_hot is
the schematic's: low beta makes the sixteen cells' base current a larger
share of what the replica carries, and it drops on RS and RTB.

## Pins (labels on metal in the top cell; um from the lower-left corner)

| pin | metal | place |
|---|---|---|
| b1 b2 b3 b4 | Metal2 | bottom edge, x = 27, 127, 227, 327 (each cell's x) |
| c1 c2 c3 c4 | Metal2 | top edge, x = 27, 127, 227, 327 |
| vbias | Metal2 | bottom edge, x = 362 (RS beside site 4) |
| vss | Metal3 | left edge, the vss bus (y 3 to 9) |
| vddh, vdd | Metal3 | bottom edge, x = 378.0, 379.2 |
| code4 code3 code2 code1 code0 half | Metal3 | bottom edge, x = 407.2, 446.2, 481.3, 516.3, 551.3, 586.4 |
| vg | Metal4 | right edge, y = 38.5 (a port only until dacref sinks it inside) |

## Floorplan (R23)

- Four sites at the lines' 100 um tap pitch. In each, the cell's four
  npn13G2 (Nx = 1, 8 um apart) and one replica npn13G2 stand in one row,
  each over its own 40 ohm rsil emitter unit; the replica is left of the cell
  in sites 1 and 3 and right of it in 2 and 4 (R C | C R | R C | C R), so the
  replica's centroid is the cells' (x = 177 both). The 80 ohm base stopper
  stands on the other side. A p+ ring surrounds each site; b comes up from the
  bottom edge to RB, c goes from the joined collectors to the top edge, the
  replica's tied base and collector go up to the idac bus (Metal3) that runs
  to the DAC; the emitter units go down to the vss bus (Metal3).
- dac5 beside the row (x from 377): its 58 unit PMOS (16u/1u, ng = 4, one by
  one), the quarter (MFQ) and the half (MH) in a 10 x 6 array of slots in a
  ring of 36 dummies (gate, source and drain on vddh), every cell's units in
  pairs of slots point-symmetric about the array's centre, the pairs dealt
  out so that each cell's units spread over the radii; an n+ ring and a tie
  bar across the middle. Each slot's drain goes up to its cell's track
  (Metal3) and down to the cell-node buses (Metal4); CREF (45 x 45 um
  cap_cmim) beside the array; the switch pairs in wells of their own on their
  cell node; the six lshv under them, each under its pair.
- Room for dacref: right of CREF, over the buses (x 552 to 621, y 41 to 89),
  with vddh (Metal4) and vss (a Metal3 riser from the vss bus) already there
  and iref = the vg bus under it.

## Not covered

- Thermal coupling between devices is not simulated: the inner cell HBTs
  have two neighbours 8 um away, the replica one (the end of its row), so the
  cells run warmer than the schematic says. Dummy HBTs at the row ends would
  even this out.
- Wire resistance is not extracted (parasitics = "c"): the vddh rails of the
  unit array (1 um Metal2, fed from both sides) and the vss bus are not in
  any figure.
- Antenna rules and density are not checked (`signoff help drawn`).
- The lines' tap feeds (b about 31 um: 18 um along the bottom edge and 13 um
  up to RB; c 65 um; 1 um Metal2) are in the
  extracted C above but not yet in the RF view (`make synth`, R23).
