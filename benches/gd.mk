# Group delay of S21 at every corner from the sp bench's Touchstone files.
# signoff run's folder, or a `signoff sim --out` one
GD_DIR ?= build/signoff/devra
# the run's name, printed on the plot
GD_RUN ?=

.PHONY: group-delay
group-delay: setup
	@test -n "$(GD_RUN)" || { echo "make group-delay GD_RUN=<the run's name in the list of runs>"; exit 1; }
	python3 benches/gd.py $(GD_DIR) build/gd/gd.md docs/group_delay.png "$(GD_RUN)"
