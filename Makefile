# Injection-locked frequency quadrupler

export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := xschem/xschemrc
LEAVES := vco_core cap_bank doubler buffer detector comparator
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/quadrupler.toml
CORE_CONFIG := signoff/core.toml

.PHONY: all netlists unit lock signoff test clean layout core-png

all: netlists

netlists: $(NETLISTS)

# Netlist a leaf as a subcircuit. HOME gets an .xschem folder, since xschem can exit without a netlist otherwise.
build/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Draw the oscillator core in Magic, then mark its rppd resistors for LVS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Render the drawn core
core-png: doc/core.png

doc/core.png: build/layout/core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# Run the measurement tests
unit:
	$(PYTHON) -m pytest -q tests

# Lock the whole circuit at 7.25 GHz at the typical corner
lock: netlists layout
	signoff sim $(CONFIG) lock --corner tt

# Run every check of the sign-off; only SIGNOFF PASS is signed off
signoff: netlists layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build spec

# Run the shortest benches at the corner crossings, outside CI, into build/crossings/table.md
.PHONY: crossings
crossings: CORES ?= 3
crossings: netlists layout
	$(PYTHON) benches/crossings.py --cores $(CORES)

# Run the drift bench at every corner with the worst WORST cases of each calibration end on the transistors, into
# build/drift, and record the results in doc/drift_results.rst, failures too
.PHONY: drift
drift: WORST ?= 3
drift: netlists layout
	@start=$$(date +%s); status=0; \
	signoff sim $(CONFIG) drift --at worst=$(WORST) -j 3 --out build/drift || status=$$?; \
	$(PYTHON) benches/drift_table.py build/drift doc/drift_results.rst --minutes $$(( ($$(date +%s) - start) / 60 )) \
		&& exit $$status

# Run comparator_sequence at every sign-off corner at its lowest and highest det over 90 mismatch samples, into
# build/comparator_offset, and record the results in doc/comparator_offset_results.rst, failures too (about an hour
# on 8 cores)
.PHONY: comparator-offset
comparator-offset: JOBS ?= 8
comparator-offset: netlists
	$(PYTHON) benches/comparator_offset.py --jobs $(JOBS)

# Run the calibration logic around the model into build/logic, with a trace of the 7.25 GHz case for plots
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

# Take the calibration logic through the stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

# Plot the datasheet's curves into doc/ from fresh runs of the benches (needs matplotlib)
PLOT_RUNS := build/plots
.PHONY: plots
plots: netlists layout
	$(PYTHON) -c "import matplotlib" || { echo "make plots needs matplotlib: python3 -m pip install matplotlib"; exit 1; }
	signoff sim $(CONFIG) tuning calibration whole --samples 0 -j 3 --out $(PLOT_RUNS)/corners
	signoff sim $(CONFIG) spurs --corner tt --samples 0 -j 3 --out $(PLOT_RUNS)/spurs
	$(PYTHON) benches/plots.py tuning $(PLOT_RUNS)/corners doc/tuning.png
	$(PYTHON) benches/plots.py window $(PLOT_RUNS)/corners doc/window.png
	$(PYTHON) benches/plots.py calibration $(PLOT_RUNS)/corners doc/calibration.png
	$(PYTHON) benches/plots.py return_loss $(PLOT_RUNS)/corners doc/return_loss.png
	$(PYTHON) benches/plots.py spectrum $(PLOT_RUNS)/spurs doc/spectrum.png
