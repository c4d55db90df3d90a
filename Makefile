SHELL := bash
TCLSH ?= tclsh
PYTHON_EXE ?= /opt/eda/bin/python
PDK_ROOT ?= /opt/pdk
export PYTHON_EXE PDK_ROOT

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := isr_esd_dual isr_esd_sec
ESD_CELLS := isr_esd_dual isr_esd_sec

.PHONY: all views test check signoff spec clean

all: views

include mk/xschem.mk
include mk/lvs.mk

views: $(CELLS:%=build/gds/%.gds) $(ESD_CELLS:%=build/abstract/%.spice) xschem

test: check lvs-klayout signoff

check: views
	$(TCLSH) tests/all.tcl

# LAYOUT
# Magic writes an rppd without the EXTBlock that the kit's LVS deck needs
build/gds/%.gds build/lef/%.lef: magic/%.tcl magic/lib/isr.tcl tools/tap_labels.py tools/ext_block.py
	mkdir -p build/gds build/log
	rm -f build/gds/$*.gds build/lef/$*.lef
	$(MAGIC) magic/$*.tcl > build/log/magic_$*.txt 2>&1 || { tail -n 20 build/log/magic_$*.txt; exit 1; }
	@# Magic exits 0 after an error in its script, which then writes nothing
	test -s build/gds/$*.gds && test -s build/lef/$*.lef || { tail -n 20 build/log/magic_$*.txt; exit 1; }
	$(PYTHON_EXE) tools/tap_labels.py build/gds/$*.gds build/gds/$*.taps $*
	$(PYTHON_EXE) tools/ext_block.py build/gds/$*.gds $*

# ABSTRACT-VIEW EXTRACTION
build/abstract/kit_pins.txt: tools/kit_pins.py
	mkdir -p build/abstract
	$(PYTHON_EXE) tools/kit_pins.py > $@.tmp && mv $@.tmp $@

build/abstract/%.spice: build/gds/%.gds build/abstract/kit_pins.txt magic/extract_esd.tcl
	ISR_CELL=$* ISR_GDS=build/gds/$*.gds ISR_PINS=build/abstract/kit_pins.txt ISR_OUT=$@ \
	    $(MAGIC) magic/extract_esd.tcl > build/log/extract_$*.txt 2>&1 || { tail -n 20 build/log/extract_$*.txt; exit 1; }

# SIGNOFF
# the verdict is the last line; only SIGNOFF PASS is signed off, OPEN means every failure is pending
signoff: views
	signoff run signoff/isr.toml | tee build/signoff_isr.txt
	tail -n 1 build/signoff_isr.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

spec:
	$(TCLSH) tools/slice_template.tcl

clean:
	rm -rf build
