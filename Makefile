# rowramp: build from source and run the project's benches.
#   make netlist   xschem leaves -> build/xschem/*.spice (fails on any xschem error)
#   make ramp      the main job: netlist, then the whole macro at the typical corner, printing its figures
#   make test      the measurement and bench-script tests
#   make layout    the drawn core's GDS (build/layout); make extracted: its extraction for the macro benches
#   make signoff   `signoff run` whole on each configuration in signoff/ (what CI runs after the tests)
#   make crossings the crossings of the specification's ranges, once, outside CI: writes doc/crossings.md
#   make logic     the trim logic's self-checking bench and reset test (Icarus), as the logic bench runs them
#   make flow      the trim logic through the kit's stock OpenROAD flow (build/flow), as the flow bench runs it
#   make plots     the datasheet's plots (doc/plots/*.png) from the last `make signoff` (build/signoff)
#   make antenna   the kit's antenna deck on each drawn cell (reports in build/antenna/CELL); fails on any violation
SHELL   := /bin/bash
# the kit is fixed: this machine sets PDK for another kit, which must not reach xschem or ngspice here
override PDK := ihp-sg13g2
export PDK
PYTHON  ?= python3
LEAVES  := ladder trim_dac ramp_mirror ramp_core cmp_vl cmp_vh ramp_latch
NETDIR  := build/xschem
NETLISTS := $(LEAVES:%=$(NETDIR)/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist ramp test signoff crossings clean logic flow plots
all: netlist

netlist: $(NETLISTS)

# One xschem run a leaf, one at a time (several started together can fail); a leaf's netlist also carries the
# subcircuits it instantiates. A run that prints an error, or leaves no .subckt of that name, fails.
$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(NETDIR) -N $*.spice $*.sch > $(CURDIR)/$(NETDIR)/$*.log 2>&1 \
	  || { cat $(CURDIR)/$(NETDIR)/$*.log; rm -f $(CURDIR)/$@; exit 1; }
	@if grep -qi 'error' $(NETDIR)/$*.log; then cat $(NETDIR)/$*.log; rm -f $@; exit 1; fi
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

ramp: netlist extracted
	signoff sim signoff/rowramp.toml ramp --corner typ --samples 0 --at code=16

# installs the Python packages the tests import if they are missing (numpy is on the machine; pytest and matplotlib
# may not be)
test:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest matplotlib
	$(PYTHON) -m pytest -q tests

signoff: netlist extracted
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

logic:
	$(PYTHON) tb/logic.py

flow:
	$(PYTHON) flow/run.py

plots:
	$(PYTHON) doc/plots/make_plots.py build/signoff doc/plots

# run once before the corners count as closed (not part of CI); JOBS cores at a time
JOBS ?= 4
crossings: netlist extracted
	$(PYTHON) benches/crossings/run.py -j $(JOBS)

# The drawn core: layout/ramp_core.tcl in Magic (the kit's device generators), then layout/res_marks.py adds the
# rhigh marker layers that Magic's GDS leaves out -> build/layout/ramp_core.gds (always rebuilt; about 2 s).
#   make layout        the core's GDS, the file signoff/ramp_core.toml names
#   make layout-plot   doc/plots/ramp_core.png from that GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout layout-plot
layout:
	@mkdir -p build/layout && rm -f build/layout/*.mag build/layout/*.gds build/layout/magic.log
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ramp_core.tcl > magic.log 2>&1 \
	  || { tail -30 magic.log; exit 1; }
	@grep -q '^ramp_core: ' build/layout/magic.log \
	  || { tail -30 build/layout/magic.log; echo "layout: the script did not finish"; exit 1; }
	@! grep '^Error\|can.t read\|invalid command' build/layout/magic.log
	$(KLAYOUT_PY) layout/res_marks.py build/layout/ramp_core.raw.gds build/layout/ramp_core.gds ramp_core

# The extracted core as the macro benches simulate it (signoff/rowramp.toml names it): Magic's extraction of the drawn
# core (`signoff extract`, LVS-matched, capacitance only), with tied-off dummies dropped and parallel units merged by
# layout/sim_netlist.py -> build/layout/ramp_core.sim.spice
.PHONY: extracted
extracted: layout netlist
	signoff extract signoff/ramp_core.toml ramp_core > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) layout/sim_netlist.py build/extracted/ramp_core.spice build/layout/ramp_core.sim.spice

# The kit's antenna deck (antenna rules only) on each drawn cell in ANTENNA_CELLS, its report and log in
# build/antenna/CELL/, judged by layout/antenna.py. Fails on a violation, a missing GDS, a deck that did not run or a
# report that can't be read.
ANTENNA_CELLS := ramp_core
ANTENNA_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
.PHONY: antenna
antenna: layout
	@fail=0; for c in $(ANTENNA_CELLS); do d=build/antenna/$$c; rm -rf $$d; mkdir -p $$d; \
	  if [ ! -s build/layout/$$c.gds ]; then echo "antenna $$c: no build/layout/$$c.gds"; fail=1; continue; fi; \
	  $(PYTHON) $(ANTENNA_DRC) --path=build/layout/$$c.gds --topcell=$$c --antenna_only --run_dir=$$d --mp=1 \
	    > $$d/deck.log 2>&1; rc=$$?; \
	  $(PYTHON) layout/antenna.py $$d/$${c}_$${c}_antenna.lyrdb $$c $$rc || fail=1; \
	done; exit $$fail

layout-plot: layout
	@mkdir -p doc/plots
	$(KLAYOUT_PY) layout/plot_layout.py build/layout/ramp_core.gds doc/plots/ramp_core.png

clean:
	rm -rf build
