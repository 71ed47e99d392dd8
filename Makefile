PYTHON ?= python3
CELLS := lna_amp idac5 core_mirrors bias_cgm lna_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# xschem needs a writable ~/.xschem, and several runs started in one second
# truncate hierarchical netlists unless undo is kept in memory
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: netlists
netlists: $(NETLISTS)

build/xschem/lna_core.spice: xschem/lna_amp.sch xschem/idac5.sch xschem/core_mirrors.sch

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@
