# The trim logic through the kit's stock OpenROAD flow (benches/flow.py); outputs in build/flow/.
.PHONY: flow flow-png
flow:
	python3 benches/flow.py

# docs/flow_layout.png: the flow's own final image of the last `make flow`, halved.
FLOW_IMAGE := build/flow/reports/ihp-sg13g2/devra_trim/base/final_all.webp.png
flow-png:
	python3 flow/png.py $(FLOW_IMAGE) docs/flow_layout.png
