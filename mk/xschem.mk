XSCHEM ?= xschem
XSCHEM_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM_SOURCES := $(wildcard xschem/*.sch xschem/*.sym)
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))

# xschem keeps its user folder under HOME, which is empty in CI
XSCHEM_RUN = HOME=$(XSCHEM_HOME) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC)

.PHONY: xschem

xschem: $(XSCHEM_CELLS:%=build/xschem/%.spice) $(XSCHEM_CELLS:%=build/xschem/lvs/%.spice)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# NETLISTS
# xschem exits 0 and leaves a comment in place of an instance whose symbol it
# cannot find, so the netlist is searched for that comment.
build/xschem/%.spice: xschem/%.sch $(XSCHEM_SOURCES) | $(XSCHEM_HOME)/.xschem
	mkdir -p build/xschem
	rm -f $@
	$(XSCHEM_RUN) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	test -s $@
	! grep -H 'IS MISSING' $@

build/xschem/lvs/%.spice: xschem/%.sch $(XSCHEM_SOURCES) | $(XSCHEM_HOME)/.xschem
	mkdir -p build/xschem/lvs
	rm -f $@
	$(XSCHEM_RUN) --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem/lvs -N $*.spice $<
	test -s $@
	! grep -H 'IS MISSING' $@
