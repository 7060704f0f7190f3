# skora-lumen: photodiode receiver (capacitive-feedback TIA) on SKY130.
#   make deps     Python packages (and Debian packages where missing)
#   make netlist  the five xschem leaves to build/netlist/ (headless)
#   make sim      the whole receiver at typical: pulse and ac, figures printed
#   make test     what CI runs: deps, netlist, pytest, signoff run on each configuration
SHELL := /bin/bash
PYTHON ?= python3
CELLS := tia_core cgm_ref bias_dist amb_sink out_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: deps netlist sim test pytest signoff clean plots layout layout-png
deps:
	@for t in xschem ngspice signoff; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	$(PYTHON) -m pip install -q numpy scipy pytest

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; exit 1; }

sim: netlist
	signoff sim signoff/tia.toml pulse --corner tt
	signoff sim signoff/tia.toml ac --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit $$?; done

test: deps netlist layout pytest signoff

clean:
	rm -rf build

# datasheet curves from the last whole signoff run (tt corner)
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/plots.py

# drawn core: Magic (sky130A) builds build/layout/tia_core.gds from layout/tia_core.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/tia_core.gds

build/layout/tia_core.gds: layout/tia_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl < /dev/null > build/layout/tia_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/tia_core.log)" >&2; exit 1; }
	@grep 'bbox' build/layout/tia_core.log

# doc/layout.png from the built GDS (KLayout's Python module)
layout-png: build/layout/tia_core.gds
	$${PYTHON_EXE:-$(PYTHON)} tools/layout_png.py $< doc/layout.png
