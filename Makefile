# Injection-locked frequency quadrupler

export PDK ?= ihp-sg13g2
XSCHEMRC := xschem/xschemrc
LEAVES := vco_core cap_bank doubler buffer detector comparator
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# Netlist a leaf as a subcircuit. HOME gets an .xschem folder, since xschem can exit without a netlist otherwise.
build/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
