# Checks of the tests themselves (tests/catch.py), each in copies of the tree
# under build/catch/ (a copy is removed once its slip is caught):
#   make check-slips   every planted slip of tests/slips/*.patch must fail at
#                      least one test of `python3 -m pytest -q tests`; prints
#                      the tests that caught each
#   make check-reset   the trim logic with a state register's reset removed
#                      (tests/slips/reset/*.patch) must give unknown outputs
#                      in the Icarus reset test (benches/logic.py, x_outputs)
.PHONY: check-slips check-reset
check-slips: setup all
	python3 tests/catch.py slips

check-reset: all
	python3 tests/catch.py reset
