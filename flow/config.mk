# ORFS design configuration of the trim logic (rtl/devra_trim.sv) on ihp-sg13g2.
DEVRA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DEVRA_ROOT := $(patsubst %/,%,$(dir $(DEVRA_FLOW)))

export DESIGN_NAME     = devra_trim
export DESIGN_NICKNAME = devra_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DEVRA_ROOT)/rtl/devra_trim.sv
# SystemVerilog through Yosys's read_slang.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DEVRA_FLOW)/constraint.sdc

# Repair and report at both ends (the stock flow repairs one corner otherwise).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 50 ps over zero (the flow's slack came within 25 ps of
# sign-off's on a small block, as signoff's closing page reports).
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0

# 45 flops, 3,930 um2 of cells after synthesis (issue 15: the hold-off count,
# the bias_ok synchroniser, the request and the measurement state; 33 flops and
# 2,890 um2 before): a die of 112 x 112 um, the core 76.8 x 76.9 um (5,903 um2,
# 67 % after synthesis) on the cells' grid, 17.5 um in from its edge (the
# platform's CORE_MARGIN: its TopMetal rings). 100 x 100 um gave 103 % (GPL-0301).
export DIE_AREA      = 0 0 112.32 112.14
export CORE_AREA     = 17.76 17.64 94.56 94.5
# 0.55 asked; the global placer raises it to the design's utilisation, 0.75
# (GPL-0302 in CI8's placement log), so 0.75 is what is placed
export PLACE_DENSITY = 0.55

# Liberty's fanout limit of 8 binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers only: decap cells placed before detailed routing are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's metal fill (density_fill with its fill.json, Metal1 to
# TopMetal2, inside the core area) after routing: it meets the TopMetal1 and
# TopMetal2 global density rules; Metal1 to Metal5, Activ and GatPoly density
# stay for the chip's fill (docs/flow.md, "Density").
export USE_FILL = 1

# Tracks on the cells' grid (0.48 x 0.42 um) and a 0.3 layer adjustment.
export MAKE_TRACKS   = $(DEVRA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DEVRA_FLOW)/fastroute.tcl

# Worst setup and hold slack of each corner, after the final report.
export POST_FINAL_REPORT_TCL = $(DEVRA_FLOW)/final_corners.tcl
