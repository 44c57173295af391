# The trim logic through the stock OpenROAD flow

rtl/devra_trim.sv (top devra_trim, its parameters at their defaults:
SETTLE_CYCLES 16, MEAS_CYCLES 2, HOLDOFF_CYCLES 30) goes
through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME, platform
ihp-sg13g2) by one command:

    make flow                      # = python3 benches/flow.py
    signoff sim signoff/devra.toml flow --corner tt --out build/signoff/flow.flow

benches/flow.py empties build/flow/, runs the flow's Makefile with
DESIGN_CONFIG=flow/config.mk, WORK_HOME=build/flow and NUM_CORES=2, fails if
anything under $FLOW_HOME changed during the run, runs flow/power_typ.tcl, and
prints the figures below, read from the flow's own reports. Any failed step,
missing report or unparsed figure ends it with exit 1. Everything it writes
is in build/flow/: the routed GDS and netlist are
build/flow/results/ihp-sg13g2/devra_trim/base/6_final.gds and 6_final.v.
tests/test_flow.py checks its report readers on known answers.

## Settings (flow/)

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (enums, always_ff, typedefs); the flow reads it with Yosys's built-in read_slang |
| CORNERS | slow fast | the stock flow repairs one corner otherwise (signoff help closing, "Every kit") |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the logic supply's ends, 1.08 and 1.32 V |
| HOLD_SLACK_MARGIN | 0.05 ns | a little over zero; 0.2 ns cost 53 hold buffers (run FL0, design notes) |
| DIE_AREA, CORE_AREA | 112.3 x 112.1 um, core 76.8 x 76.9 um | 3,930 um2 of cells after synthesis (2,890 before issue 15's hold-off, request and measurement state; the 100.3 x 100.8 um die then gave 103 % utilisation, GPL-0301); the platform's 17.5 um core margin holds its TopMetal rings |
| PLACE_DENSITY | 0.55 | has no effect: the global placer raises it to the design's utilisation (0.75 in CI8's placement log, GPL-0302) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the tree's leaves, and the root needs a buffer distance (closing page, "ihp-sg13g2") |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells (closing page) |
| USE_FILL | 1 | the platform's metal fill after routing (density_fill with its fill.json, Metal1 to TopMetal2, in the core area): meets the TopMetal1 and TopMetal2 density rules; timing, cells and route violations as without it (run BF12 against FL1) |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 at 0.48 um across and 0.42 um up, the cells' grid (closing page); the TopMetal tracks are the platform's |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 (the platform's is 0.05) |
| POST_FINAL_REPORT_TCL | flow/final_corners.tcl | each corner's worst setup and hold slack into 6_devra_corners.rpt |

Not set: SKIP_CTS_REPAIR_TIMING and the POST_CTS_TCL of the closing page's
"port budgets" item, which serve signoff's own timing of a block
configuration; this logic is judged by the flow's figures in a configuration
of kind models.

### Constraints (flow/constraint.sdc)

- TRIM_CLK: clock trim_clk on clk, 100 ns (10 MHz), 0.1 ns uncertainty.
- Derate: `set_timing_derate -early 0.95` and `-late 1.05`, on cells and
  nets, clock and data paths.
- rst_n, start, fuse_en (tester pins) and bias_ok (the bias detector):
  asynchronous, each through a two-flop synchroniser in the RTL (rst_n
  asserts asynchronously and is released through two flops): false paths
  from the ports. The reset synchroniser's
  output to the other flops' resets is timed (recovery and removal, group
  asynchronous).
- cmp: the comparator's latch, set while cmp_clk (a flop of this clock) is
  high and sampled as it falls: input delay 50 ns max, 0.5 ns min.
- fuse[4:0]: static fuse bits, timed all the same: input delay 20 ns max,
  0 min, through the code mux to the code outputs.
- Outputs (code, half, cmp_clk, hdr_off, done, err): output delay 20 ns max,
  0 min, 20 fF load. Inputs are driven by sg13g2_buf_2.

## Figures (run LG5)

Run LG5 is the logic of issue 15 (decision by release, bias-good hold-off,
deferred START) on the larger die; run FL1 (commit aa6d074) had the logic
before it on the 100 x 100 um die: 213 cells, 3,159 um2, setup slack 48.905
ns, hold slack 0.058 ns, 23.9 uW at typical, and BF12 (USE_FILL = 1) gave
FL1's figures again.

`signoff sim signoff/devra.toml flow --corner tt`, 84 s for the flow on two
threads (the minutes of the [[bench]] entry: 5).

| figure | value | source |
|---|---|---|
| flow.route_violations | 0 | detailedroute__route__drc_errors of 5_2_route.json (after the last of 4 iterations), equal to the log's last "Number of violations" |
| flow.setup_slack_ns | 48.686 | finish__timing__setup__ws of 6_report.json (both corners), equal to 6_finish.rpt's worst slack max |
| flow.hold_slack_ns | 0.060 | finish__timing__hold__ws of 6_report.json |
| flow.derate_pct | 5.00 | set_timing_derate -early 0.9500 and -late 1.0500 in 6_1_fill.sdc (the SDC that the final report reads) and 6_final.sdc, both written by the flow's OpenSTA |
| setup slack slow / fast | 48.69 / 49.43 ns | 6_devra_corners.rpt |
| hold slack slow / fast | 0.28 / 0.06 ns | 6_devra_corners.rpt |
| core area | 5,806 um2 (die 12,596 um2) | 6_report.json |
| cells | 257, 4,322 um2 (74 % of the core), fillers not counted | 6_report.json |
| power at typical | 33.1 uW | see below |
| power at slow / fast | 26.5 / 40.3 uW | 6_finish.rpt, report_power of each corner |

Of the 257 cells: 45 flops (all sg13g2_dfrbpq_1), the rest the logic and
the flow's clock tree, repair and hold buffers.

**Power.** The flow's two corners give no typical figure, so flow/power_typ.tcl
runs OpenROAD's report_power on the flow's final database, SDC and SPEF with
the typical Liberty alone (sg13g2_stdcell_typ_1p20V_25C: 1.20 V, 25 C), the
clock at 10 MHz and every input toggling at 0.1 of the clock rate with duty
0.5 (OpenSTA's default, set explicitly); report in
build/flow/reports/ihp-sg13g2/devra_trim/base/6_devra_power_typ.rpt. Of the
23.9 uW of run FL1, 76 % was the flops' internal power and 20 % the clock
tree: the figure is mostly the running clock and moves little with the
inputs' activity; with the clock stopped only the leakage stays (0.036 uW in
FL1's report). Run LG5's 33.1 uW follows the flops' count (45 against 33).

![routed trim logic](flow_layout.png)

The routed block of run LG5 (the flow's final_all image, halved by
`make flow-png`): 112 x 112 um die, TopMetal1 and TopMetal2 rings and stripes.

## Density

Of the 100 x 100 um block before issue 15 (not rerun on run LG5's block).
The kit's minimal KLayout deck (the flow's `make drc`; `make flow-drc` runs
it on the last `make flow` and prints the densities below) on the routed GDS
gave 15 items without fill (run FL2), all global density rules. With
USE_FILL = 1 in flow/config.mk (the flow bench, run BF12; the deck on its
build, run BF13) the TopMetal1 and TopMetal2 items (TM1.c/d, TM2.c/d) are met and 13
stay. Every other rule of the deck gives 0. Densities over the block's
100.3 x 100.8 um by `$PYTHON_EXE flow/density.py` on 6_final.gds (drawn and
fill together, run BF13):

| item | rule | the block | why it stays at the block's level |
|---|---|---|---|
| AFil.g/g1 | global Activ density 35 to 55 % | 14.9 % | the flow's density_fill fills routing layers only (FIN-0010 skips the others); the kit's Activ and GatPoly filler (filler.py, sg13g2_filler_ActGatP.lym) fills inside the chip's seal ring (EdgeSeal's holes) only, which a block has not: on this GDS it added nothing (run BF14) |
| AFil.g2/g3 | Activ 25 to 65 % in any 800 x 800 um window | 14.9 % | a window 64 times the block's area: a rule of the chip around it; fails here as AFil.g does |
| GFil.g | global GatPoly density at least 15 % | 7.0 % | as AFil.g/g1 |
| M1.j/k | global Metal1 density 35 to 60 % | 16.3 %, no fill placed | density_fill places fill in the core area only (4,164 of the die's 10,112 um2), and its 2 x 5 um Metal1 shapes, 1.0 um from other metal, fit nowhere between the rows' rails and the cells' own Metal1 |
| M2.j/k, M3.j/k | global Metal2, Metal3 density 35 to 60 % | 5.9 %, 6.7 % | fill in the core area only: at the fill pattern's 50 % the core could give the die at most about 20 %; the platform's 17.5 um margin around the core (its TopMetal rings) stays empty on Metal1 to Metal5; the kit's metal filler fills inside the seal ring only (run BF14) |
| M4.j/k, M5.j/k | global Metal4, Metal5 density 35 to 60 % | 15.5 %, 18.7 % | as M2.j/k |
| M1Fil.h/k to M5Fil.h/k (5 items) | Metal1 to Metal5 with filler 25 to 75 % in any 800 x 800 um window | as the .j/k rows | a window 64 times the block's area; the chip's fill |

These rules hold for the whole chip: the block is filled with the chip,
inside its seal ring, by the kit's filler. These items are on
signoff/pending.

## Open

- The kit's minimal KLayout deck on the routed GDS gives 13 items, all
  global density rules, listed with their reasons under "Density" below;
  the row's figure, the router's DRC, is 0.
- No gate-level simulation or equivalence check of 6_final.v against the RTL
  is run here; the flow's `make lvs` fails as installed (known traps).
- Hold at the fast corner (0.06 ns) is near the margin given; signoff's own
  timing of this block is not run (it is no block configuration).
