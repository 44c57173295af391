# Trim logic (rtl/devra_trim.sv): Icarus images for d_cosim and the
# synthesisability check. Included by the top Makefile.
#   make rtl        build/rtl/devra_trim.vvp (the parameters' defaults:
#                   SETTLE_CYCLES 16, MEAS_CYCLES 2, HOLDOFF_CYCLES 30) and
#                   build/rtl/devra_trim_settle64.vvp (SETTLE_CYCLES = 64, the
#                   R4 rerun with four times the settle time)
#   make rtl-synth  yosys (read_slang) synthesis; fails on latches or errors
IVERILOG ?= iverilog
YOSYS ?= yosys
RTL_SRC := rtl/devra_trim.sv
RTL_VVP := build/rtl/devra_trim.vvp build/rtl/devra_trim_settle64.vvp

.PHONY: rtl rtl-synth
rtl: $(RTL_VVP)

# d_cosim loads the image with the top module's ports; -s keeps it the only
# top module.
build/rtl/devra_trim.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s devra_trim -o $@ $<

build/rtl/devra_trim_settle64.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s devra_trim -P devra_trim.SETTLE_CYCLES=64 -o $@ $<

# check -assert fails on warnings such as multiple drivers or logic loops;
# select -assert-none fails on any latch (or set/reset latch) left after synth.
RTL_NOLATCH := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*
rtl-synth: $(RTL_SRC)
	@mkdir -p build/rtl
	$(YOSYS) -q -l build/rtl/synth.log -p 'read_slang $<; synth -top devra_trim; check -assert; select -assert-none $(RTL_NOLATCH); stat' >/dev/null
	@sed -n '/^4. Printing statistics/,$$p' build/rtl/synth.log | grep -E 'cells|\$$_'
