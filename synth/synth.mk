# DEVRA line synthesis (included by the top Makefile).
#   make synth N=4 K=50 [FCG=48e9] [Q=1.2]
#                                    cell bench, synth.py, then copy the two
#                                    views to spice/ (the committed copies).
#                                    Q=eq9 takes q from Zolomy's eq. 9 (1.55
#                                    for N = 4), the start of the design (with
#                                    FCG=45e9: at 48 GHz its sections are too
#                                    short to absorb the choke's C).
#   make synth-views                 build/synth/lines_{rf,bias}.sp only (CI)
#   make synth-check                 synth-views, then compare with spice/
#   make synth-test                  pytest tests/test_synth.py
SYNTH_N   := $(if $(N),$(N),4)
SYNTH_K   := $(if $(K),$(K),50)
# The chosen design (docs/design-notes.md, "Flatness at ss_hot"): f_cG and q
# re-centred on the cells' measured roll-off at ss_hot, from eq. 9's 1.55.
SYNTH_FCG := $(if $(FCG),$(FCG),48e9)
SYNTH_Q   := $(if $(Q),$(Q),1.2)
SYNTH_DIR := build/synth
SYNTH_VIEWS := $(SYNTH_DIR)/lines_rf.sp $(SYNTH_DIR)/lines_bias.sp

.PHONY: synth synth-views synth-check synth-test

# Small-signal bench of one gain cell of the extracted core at tt: C_be, C_ce,
# C_bc and gm (key = value).
# A failed bench leaves no cellcaps.txt behind.
# The cell as drawn: the extracted core's first tap (b1, c1) as the subckt
# tapcell; the other taps' bases and collectors on vss (off, AC-grounded),
# vbias open, the bias rails and logic at 0 V.
build/extracted/core.spice: build/layout/core.gds build/netlist/core.spice signoff/core.toml
	signoff extract signoff/core.toml core
	@test -s $@

$(SYNTH_DIR)/cell.spice: build/extracted/core.spice
	@mkdir -p $(@D)
	{ echo "* written by synth/synth.mk from build/extracted/core.spice: do not edit"; \
	  echo ".include ../extracted/core.spice"; \
	  echo ".subckt tapcell b c vss"; \
	  echo "xcore b vss vss vss c vss vss vss vbias vss vss vss vss vss vss vss vss vss core"; \
	  echo ".ends tapcell"; } > $@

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
	  --fcg $(SYNTH_FCG) --q $(SYNTH_Q) --rf $(SYNTH_DIR)/lines_rf.sp \
	  --bias $(SYNTH_DIR)/lines_bias.sp

synth: synth-views
	cp $(SYNTH_DIR)/lines_rf.sp spice/lines_rf.sp
	cp $(SYNTH_DIR)/lines_bias.sp spice/lines_bias.sp

synth-check: synth-views
	cmp $(SYNTH_DIR)/lines_rf.sp spice/lines_rf.sp
	cmp $(SYNTH_DIR)/lines_bias.sp spice/lines_bias.sp
	@echo "synth: build/synth views equal the committed spice/ copies"

synth-test:
	python3 -m pytest -q tests/test_synth.py
