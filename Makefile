# DEVRA build: `make` builds every generated view from source into build/.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gaincell replica sense lshv dac5 dacref comparator biasdet vbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean sp trim trim-r4 test setup
all: netlists rtl synth-check

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt/.ends; restore them so that
# hand-run decks can .include the netlist (signoff reads either form).
# Each call gets its own XSCHEM_TMP_DIR (default /tmp): xschem names its
# start-up folder (xschem_web_...) from rand() seeded with the second, so calls
# started together in `make -j` try the same names in /tmp and one gives up
# with "create_tmpdir(): failed to create ..., aborting". --tcl runs before
# xschem.tcl, whose default then leaves the setting alone.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem build/xschem_tmp/$*
	xschem -n -s -q -x --tcl 'set undo_type memory; set XSCHEM_TMP_DIR $(abspath build/xschem_tmp/$*)' --rcfile $(XSCHEMRC) -o $(abspath $(@D)) $< >/dev/null
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt' $@ || { echo "netlist $@ has no .subckt"; exit 1; }

# Corner of the locked limits for CORNER (process) and TEMP, as the
# specification's make targets name them: tt 27, ss 85, ss -40, ff -40.
CORNER ?= tt
TEMP ?= $(if $(filter tt,$(CORNER)),27,$(if $(filter ff,$(CORNER)),-40,85))
corner_name = $(strip $(if $(filter tt,$(CORNER)),tt,\
  $(if $(filter ss,$(CORNER)),$(if $(filter 85,$(TEMP)),ss_hot,$(if $(filter -40,$(TEMP)),ss_cold,)),\
  $(if $(filter ff,$(CORNER)),$(if $(filter -40,$(TEMP)),ff_cold,),))))
CFG := signoff/devra.toml

define need_corner
@test -n "$(corner_name)" || { echo "no corner for CORNER=$(CORNER) TEMP=$(TEMP): tt 27, ss 85, ss -40, ff -40"; exit 1; }
endef

# Python packages the benches and tests import (numpy, pytest, matplotlib), from PyPI.
setup:
	python3 -m pip install -q -r requirements.txt

# the sp bench (a trim, then S-parameters at its code) and its Touchstone file
sp: setup all
	$(need_corner)
	signoff sim $(CFG) sp --corner $(corner_name)
	cp build/signoff/devra.sim.sp/spec/sp/$(corner_name)/devra.s2p build/devra_$(corner_name).s2p
	@echo "Touchstone: build/devra_$(corner_name).s2p"

# The production trim at a corner (its nominal rails, no mismatch): the code to
# fuse. TRIM_CASE pins the trim deck's case parameters, which the rows of
# signoff/devra.toml otherwise sweep: the board's source and load on the RF
# ports (R27), the rails in order, no reads at -40 and 85 C. signoff sim's
# status also counts the rows that the pinned case leaves unmeasured, so these
# targets judge the run's own lines instead: a code, and TRIM_ERR low.
TRIM_CASE ?= --at rsrc=50 --at rload=50 --at vf=0 --at tvddh=0 --at tread=0
TRIM_OUT = build/trim/$(corner_name)
# the run folder of the pinned case at the corner's own temperature
trim_dir = $$(ls -d $(1)/spec/trim/$(2)_* | grep -v '_temp_' | head -1)
trim: all
	$(need_corner)
	-signoff sim $(CFG) trim --corner $(corner_name) --samples 0 --at vddh=$(if $(filter tt,$(corner_name)),3.3,$(if $(filter ff_cold,$(corner_name)),3.6,3.0)) $(TRIM_CASE) --out $(TRIM_OUT)
	@d=$(call trim_dir,$(TRIM_OUT),$(corner_name)); test -n "$$d" || { echo "trim: no run folder"; exit 1; }; \
	 c=$$(sed -n 's/^code = //p' $$d/run.log | tail -1); e=$$(sed -n 's/^trim_err = //p' $$d/run.log | tail -1); \
	 test -n "$$c" -a "$$e" = 0 || { echo "trim: the run printed no code, or TRIM_ERR is high ($$d/run.log)"; exit 1; }; \
	 echo "code to fuse: $$c ($$d)"

# R4: the trim at tt again with four times SETTLE_CYCLES (the settle64 image:
# 64 clocks against the default 16) must give the same code; the second run is
# the first one's deck with the image changed and the stop time moved out by
# the 6 x 48 clocks that the longer settles add (28.8 us at 10 MHz, the deck's
# tadd).
trim-r4: all
	rm -rf build/r4 && mkdir -p build/r4
	-signoff sim $(CFG) trim --corner tt --samples 0 --at vddh=3.3 $(TRIM_CASE) --out build/r4/sim
	@d=$(call trim_dir,build/r4/sim,tt); test -n "$$d" || { echo "R4: no run folder"; exit 1; }; \
	 cp $$d/run.sp build/r4/base.sp && cp $$d/run.log build/r4/base.log && cp $$d/cells.spice build/r4/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/r4/
	grep -q 'ln -sf .*/build/rtl/devra_trim.vvp \.' build/r4/base.sp
	grep -q '^\.param tadd=0$$' build/r4/base.sp
	sed -e 's#ln -sf \(.*\)/build/rtl/devra_trim.vvp \.#ln -sf \1/build/rtl/devra_trim_settle64.vvp devra_trim.vvp#' \
	    -e 's/^\.param tadd=0$$/.param tadd=28.8u/' build/r4/base.sp > build/r4/settle64.sp
	cd build/r4 && ngspice -b settle64.sp > settle64.log 2>&1
	@a=$$(grep -h '^code = ' build/r4/base.log | tail -1 | awk '{print $$3}'); \
	 b=$$(grep -h '^code = ' build/r4/settle64.log | tail -1 | awk '{print $$3}'); \
	 ta=$$(grep -h '^trim_done_us = ' build/r4/base.log | awk '{print $$3}'); \
	 tb=$$(grep -h '^trim_done_us = ' build/r4/settle64.log | awk '{print $$3}'); \
	 test -n "$$a" -a -n "$$b" || { echo "R4: a run printed no code" | tee build/r4/result.txt; exit 1; }; \
	 if [ "$$a" = "$$b" ]; then r=PASS; else r=FAIL; fi; \
	 echo "R4 tt vddh=3.3, the board's ports: SETTLE_CYCLES=16 code $$a (done at $$ta us), SETTLE_CYCLES=64 code $$b (done at $$tb us): $$r" | tee build/r4/result.txt; \
	 test $$r = PASS

test: setup all
	python3 -m pytest -q tests

# The eye of a seeded PRBS7 pattern through the model at 10 and 25 Gb/s, tt and
# ss_hot, with the model cards of the last model bench runs (outside CI).
EYE_CARDS ?= build/signoff/devra/spec/model
.PHONY: eye
eye: setup all
	@test -n "$(RUN)" || { echo "make eye RUN=<the run's name in the list of runs>"; exit 1; }
	python3 benches/eye.py --cards $(EYE_CARDS) --run $(RUN)

# The long-run (CID) eye that the model bench runs at every corner
# (benches/eye.py, R31): docs/eye_cid.png and build/eye/eye_cid.md from the
# bench's run folders (one a corner, cid10/ and cid25/ in each) under
# CID_RUNS, by docs/datasheet.py; no simulation. CID_RUNS may list several
# folders (`signoff sim` writes one a corner).
CID_RUNS ?= build/signoff/devra/spec/model
.PHONY: eye-cid
eye-cid: setup
	@test -n "$(RUN)" || { echo "make eye-cid RUN=<the run's name in the list of runs>"; exit 1; }
	python3 docs/datasheet.py --run "$(RUN)" --eye-cid $(CID_RUNS)

# The trim yield over process through d_cosim around the model: 100 fixed-seed
# samples of the kit's global statistics at tt (outside CI), on the cells'
# netlist of the last model bench run at tt.
YIELD_CELLS ?= build/signoff/devra/spec/model/tt/cells.spice
YIELD_SAMPLES ?= 100
.PHONY: trim-yield
trim-yield: setup all
	@test -n "$(RUN)" || { echo "make trim-yield RUN=<the run's name in the list of runs>"; exit 1; }
	python3 benches/trim_yield.py --cells $(YIELD_CELLS) --samples $(YIELD_SAMPLES) --run $(RUN)

# docs/datasheet.md and its plots from the last `signoff run` of every
# configuration; RUN is that run's name in the list of runs.
# The board section takes the tolerance runs' tables (make board-esl,
# board-pads) from DATASHEET_BOARD, and says "not run yet" for a missing one.
DATASHEET_BUILD ?= build/signoff
DATASHEET_BOARD ?= build/board
.PHONY: datasheet
datasheet: setup
	@test -n "$(RUN)" || { echo "make datasheet RUN=<the run's name in the list of runs>"; exit 1; }
	python3 docs/datasheet.py --run $(RUN) --build $(DATASHEET_BUILD) --board $(DATASHEET_BOARD)

-include rtl/rtl.mk
-include flow/flow.mk
-include synth/synth.mk
-include model/model.mk
-include benches/blocks/blocks.mk

clean:
	rm -rf build
-include layout/layout.mk
-include benches/crossings/crossings.mk
-include benches/gd.mk
-include benches/board.mk
-include tests/checks.mk
-include benches/eye/eye.mk
