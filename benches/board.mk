# The board's tolerance (R30), outside CI: the sp bench at every corner in a
# copy of the tree (build/board/VARIANT/tree) with one board part changed, and
# the table of its rows against their limits (build/board/VARIANT/table.md).
#   make board-esl RUN=BTn    both coupling capacitors' ESL doubled, pads kept
#   make board-pads RUN=BTn   their mounting pads' capacitance doubled
# BOARD_CORNERS narrows the corners (each sp run is a trim and the sweep, a few
# minutes; the corners run one after another).
BOARD_CORNERS ?= tt ss_hot ss_cold ff_cold
.PHONY: board-esl board-pads
board-esl board-pads: board-%: setup all
	@test -n "$(RUN)" || { echo "make $@ RUN=<the run's name in the list of runs>"; exit 1; }
	python3 benches/board.py $* --run $(RUN) --corners $(BOARD_CORNERS)
