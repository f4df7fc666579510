# Injection-locked frequency quadrupler

export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := xschem/xschemrc
LEAVES := vco_core cap_bank doubler buffer detector comparator
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/quadrupler.toml

.PHONY: all netlists unit lock signoff test clean

all: netlists

netlists: $(NETLISTS)

# Netlist a leaf as a subcircuit. HOME gets an .xschem folder, since xschem can exit without a netlist otherwise.
build/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Run the measurement tests
unit:
	$(PYTHON) -m pytest -q tests

# Lock the whole circuit at 7.25 GHz at the typical corner
lock: netlists
	signoff sim $(CONFIG) lock --corner tt

# Run every check of the sign-off; only SIGNOFF PASS is signed off
signoff: netlists
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build spec
