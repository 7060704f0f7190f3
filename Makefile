# skora-lumen: photodiode receiver (capacitive-feedback TIA) on SKY130.
#   make deps     Python packages (and Debian packages where missing)
#   make netlist  the five xschem leaves to build/netlist/ (headless)
#   make sim      the whole receiver at typical: pulse and ac, figures printed
#   make test     what CI runs: deps, netlist, pytest, signoff run on each configuration
#   make overload, make crossings, make mc   runs outside CI, recorded in doc/outside_ci.md
#   make records  the Verilog-A model's long records beside the transistors' flicker
#                 and linearity benches at tt (outside CI), recorded in doc/records.md
SHELL := /bin/bash
PYTHON ?= python3
CELLS := tia_core cgm_ref bias_dist amb_sink out_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: deps netlist sim test pytest signoff clean plots closed-form layout layout-png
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
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $(SIGNOFF_ARGS) $$c || exit $$?; done

test: deps netlist layout pytest signoff

clean:
	rm -rf build

# datasheet curves from the tt runs of a signoff run (the last whole one unless
# PLOTS_FROM names the spec folder of another)
PLOTS_FROM ?= build/signoff/tia/spec
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/plots.py $(PLOTS_FROM)

# the datasheet's closed-form tables from the model bench of the last whole run
closed-form:
	$(PYTHON) tools/closed_form.py build/signoff/tia/spec --run "the last whole \`signoff run signoff/tia.toml\`"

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

# ---- runs outside CI, recorded in doc/outside_ci.md ------------------------
# recorded/tia_outside.toml adds the crossing corners, the overload bench and
# sampled servo and flicker rows to signoff/tia.toml; it is outside signoff/, so `make test`
# never runs it. Each run logs to build/outside/NAME.log and fails on a run that
# could not run or on a missed row, stretch rows aside (make -k runs the rest).
OUTSIDE := recorded/tia_outside.toml
# stretch rows of the lock gate nothing: a miss of theirs is printed, not a failure
STRETCH := f_low\|noise_ambient
OVERLOAD_CORNERS := tt,ss_cold,ss_cold_rclow
CROSSINGS := ss_cold,ff_hot_1v62,ss_hot_1v98,ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh

define outside
	@mkdir -p build/outside
	set -o pipefail; signoff sim -j 2 --out build/outside/$(1) $(OUTSIDE) $(2) 2>&1 | tee build/outside/$(1).log
	@! grep '^row .*, \(missed\|not measured\)' build/outside/$(1).log | grep -qv '^row \($(STRETCH)\), missed' || { echo "$(1): a row missed or not measured (build/outside/$(1).log)" >&2; exit 1; }
endef

.PHONY: overload crossings mc mc-ac mc-servo mc-flicker records gain-records flicker-depth
overload: netlist
	$(call outside,overload,overload --corner $(OVERLOAD_CORNERS))

# reference: startup; bias and core: ac; servo: servo; buffer: ac and pulse
crossings: netlist
	$(call outside,crossings,startup ac servo pulse --corner $(CROSSINGS) --samples 0)

# the model's records (model/records.py) and the transistors' cases they are
# compared with, at tt
records: netlist layout
	$(call outside,records,records flicker linearity --corner tt --samples 0)

mc: mc-ac mc-servo mc-flicker
mc-ac: netlist
	$(call outside,mc_ac,ac --corner tt --samples 200)
mc-servo: netlist
	$(call outside,mc_servo,servo --corner tt --samples 30)
# d1's room under flicker over mismatch at tt and at the corner with the least room
MC_FLICKER_CORNERS := tt,ff_cold
mc-flicker: netlist
	$(call outside,mc_flicker,flicker --corner $(MC_FLICKER_CORNERS) --samples 30)

# the gain settings outside CI, at tt: linearity (1 us pulses at every setting,
# 0.5 us at 25 and 50 kOhm) and the flicker and step benches at 25 and 500 kOhm. The rows of
# the 100 kOhm setting (absolute Zt) do not apply at the others, so only the
# figures are kept (build/outside/gain_*.log).
comma := ,
LOW_SETTINGS := 25,50
define figures
	@mkdir -p build/outside
	set -o pipefail; signoff sim -j 2 --out build/outside/$(1) $(OUTSIDE) $(2) 2>&1 | tee build/outside/$(1).log
endef
gain-records: netlist layout
	$(call figures,gain_linearity_low,linearity --corner tt --samples 0 --at setting=$(LOW_SETTINGS))
	$(call figures,gain_linearity_short,linearity_short --corner tt --samples 0 --at setting=$(LOW_SETTINGS) --at width_us=0.5 --at amp_scale=2)
	$(call figures,gain_linearity_200k,linearity_half --corner tt --samples 0 --at setting=200 --at amp_scale=0.5)
	$(call figures,gain_linearity_500k,linearity_fifth --corner tt --samples 0 --at setting=500 --at amp_scale=0.2)
	$(call figures,gain_flicker_25k,flicker --corner tt --samples 0 --at setting=25)
	$(call figures,gain_flicker_500k,flicker_fifth --corner tt --samples 0 --at setting=500 --at pulse_scale=0.2)
	$(call figures,gain_step_25k,step --corner tt --samples 0 --at setting=25)
	$(call figures,gain_step_500k,step_fifth --corner tt --samples 0 --at setting=500 --at pulse_scale=0.2)

# the deepest 120 Hz flicker on 10 uA at which every pulse still reads within 1 dB:
# the flicker bench at rising peaks, tt and ss_cold. The flicker rows' misses at the
# deeper peaks are what is looked for, so they are not checked here.
DEPTHS := 0,2u,4u,6u,8u,10u
flicker-depth: netlist layout
	$(call figures,flicker_depth,flicker --corner tt$(comma)ss_cold --samples 0 --at fl=$(DEPTHS))
