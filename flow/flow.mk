# The trim logic through the kit's stock OpenROAD flow (benches/flow.py); outputs in build/flow/.
.PHONY: flow flow-png
flow:
	python3 benches/flow.py

# docs/flow_layout.png: the flow's own final image of the last `make flow`, halved.
FLOW_IMAGE := build/flow/reports/ihp-sg13g2/devra_trim/base/final_all.webp.png
flow-png:
	python3 flow/png.py $(FLOW_IMAGE) docs/flow_layout.png

# The kit's minimal KLayout deck on the last `make flow`'s GDS (the flow's own
# `drc` target; report in build/flow/reports/.../6_drc.lyrdb), then the
# layers' densities (flow/density.py, with the klayout module of $PYTHON_EXE).
FLOW_GDS := build/flow/results/ihp-sg13g2/devra_trim/base/6_final.gds
.PHONY: flow-drc
flow-drc:
	@test -f $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (the Python with the klayout module) is not set"; exit 1; }
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath build/flow) NUM_CORES=2 drc
	@echo "kit deck items: $$(cat build/flow/reports/ihp-sg13g2/devra_trim/base/6_drc_count.rpt)"
	$(PYTHON_EXE) flow/density.py $(FLOW_GDS)
