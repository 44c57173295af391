# Group delay of S21 at every corner from the sp bench's Touchstone files.
# signoff run's folder, or a `signoff sim --out` one
GD_DIR ?= build/signoff/devra
# the run's name, printed on the plot
GD_RUN ?=

.PHONY: group-delay
group-delay: setup
	python3 -m pip install -q matplotlib
	python3 benches/gd.py $(GD_DIR) build/gd/gd.md docs/group_delay.png "$(GD_RUN)"
