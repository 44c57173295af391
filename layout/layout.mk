# DEVRA drawn core: its GDS from layout/core.tcl and its netlist from xschem/core.sch.
# The core schematic places its children through symbols made by xschem's own
# make_sym.awk (pins in port order).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CHILDREN := gaincell replica dac5 dacref vbuf

build/xschem/%.sym: xschem/%.sch
	@mkdir -p $(@D)
	cp $< build/xschem/$*.sch
	awk -f $(XSCHEM_SHAREDIR)/make_sym.awk build/xschem/$*.sch >/dev/null
	@grep -q 'name=vss' $@ || { echo "$@ not made"; exit 1; }

build/xschem/dac5.sym: build/xschem/lshv.sym
build/netlist/core.spice: $(CORE_CHILDREN:%=build/xschem/%.sym) build/xschem/lshv.sym

.PHONY: layout core-netlist
netlists: build/netlist/core.spice
core-netlist: build/netlist/core.spice

layout: build/layout/core.gds
build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > $(@D)/core.log 2>&1 \
	  || { tail -20 $(@D)/core.log; exit 1; }
	@grep -q '^core.tcl: done' $(@D)/core.log || { tail -20 $(@D)/core.log; echo "core.tcl did not finish"; exit 1; }
	@test -s $@

# The layout plots committed in docs/ (KLayout's Python, the kit's colours):
# the whole core, the DAC beside the row, and dacref (its HBT array over the
# DAC's buses and the extension at the right end).
PYTHON_EXE ?= python3
.PHONY: layout-png
layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py $< docs/core_layout.png 1800 220
	$(PYTHON_EXE) layout/plot.py $< docs/core_dac.png 1400 380 376,-1,722,93
	$(PYTHON_EXE) layout/plot.py $< docs/core_dacref.png 1100 390 575,-1,841,93
