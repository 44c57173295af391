# DEVRA line synthesis: the cell bench, then synth/synth.py writes the lines' two views.
SYNTH_N   := $(if $(N),$(N),4)
SYNTH_K   := $(if $(K),$(K),50)
# f_cG and q re-centred on the whole circuit's responses at ss_hot and
# ff_cold (run RC1, docs/runs.md; design notes, "The lines as built"), from
# eq. 9's 1.55. Q=eq9 takes eq. 9 itself, with FCG=45e9: at 47 GHz its
# sections are too short to absorb the choke's tip C. Q_RUN names the run
# that chose Q, in the views' header.
SYNTH_FCG := $(if $(FCG),$(FCG),47e9)
SYNTH_Q   := $(if $(Q),$(Q),1.15)
SYNTH_Q_RUN := $(if $(Q_RUN),$(Q_RUN),$(if $(Q),,RC1))
SYNTH_DIR := build/synth
SYNTH_VIEWS := $(SYNTH_DIR)/lines_rf.sp $(SYNTH_DIR)/lines_bias.sp

.PHONY: synth synth-views synth-check synth-test

build/extracted/core.spice: build/layout/core.gds build/netlist/core.spice signoff/core.toml
	signoff extract signoff/core.toml core
	@test -s $@

# the cell as drawn: the extracted core's first tap as tapcell; the other taps
# off and AC-grounded, vbias open, the bias rails, logic, idac and rep at 0 V
$(SYNTH_DIR)/cell.spice: build/extracted/core.spice
	@mkdir -p $(@D)
	{ echo "* written by synth/synth.mk from build/extracted/core.spice: do not edit"; \
	  echo ".include ../extracted/core.spice"; \
	  echo ".subckt tapcell b c vss"; \
	  echo "xcore b vss vss vss c vss vss vss vbias vss vss vss vss vss vss vss vss vss vss vss core"; \
	  echo ".ends tapcell"; } > $@

# C_be, C_ce, C_bc and gm of that cell at tt; a failed bench leaves no cellcaps.txt
$(SYNTH_DIR)/cellcaps.txt: synth/cellcaps.sp $(SYNTH_DIR)/cell.spice
	@mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit
	rm -f $@
	cd $(@D) && ngspice -b ../../synth/cellcaps.sp > cellcaps.log 2>&1 \
	  || { cat cellcaps.log; rm -f cellcaps.txt; echo "synth: cellcaps bench failed"; exit 1; }
	@if grep -qi 'error' $(@D)/cellcaps.log; then cat $(@D)/cellcaps.log; \
	  rm -f $@; echo "synth: ngspice reported an error in the cellcaps bench"; exit 1; fi
	@test -s $@ || { echo "synth: cellcaps bench wrote no $@"; exit 1; }
	@cat $@

# synth.py always runs (it takes N, K, FCG from the command line and is fast).
synth-views: $(SYNTH_DIR)/cellcaps.txt
	python3 synth/synth.py --caps $< --n $(SYNTH_N) --k $(SYNTH_K) \
	  --fcg $(SYNTH_FCG) --q $(SYNTH_Q) --q-run "$(SYNTH_Q_RUN)" \
	  --rf $(SYNTH_DIR)/lines_rf.sp --bias $(SYNTH_DIR)/lines_bias.sp

# the committed copies in spice/
synth: synth-views
	cp $(SYNTH_DIR)/lines_rf.sp spice/lines_rf.sp
	cp $(SYNTH_DIR)/lines_bias.sp spice/lines_bias.sp

synth-check: synth-views
	cmp $(SYNTH_DIR)/lines_rf.sp spice/lines_rf.sp
	cmp $(SYNTH_DIR)/lines_bias.sp spice/lines_bias.sp
	@echo "synth: build/synth views equal the committed spice/ copies"

synth-test:
	python3 -m pytest -q tests/test_synth.py
