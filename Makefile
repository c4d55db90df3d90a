SHELL := bash
TCLSH ?= tclsh
PYTHON_EXE ?= /opt/eda/bin/python
PDK_ROOT ?= /opt/pdk
export PYTHON_EXE PDK_ROOT

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := isr_esd_dual isr_esd_sec isr_clamp_rc_hv isr_clamp_rc_lv isr_term100 isr_bias isr_rx_lvds
ESD_CELLS := isr_esd_dual isr_esd_sec
CLAMP_CELLS := isr_clamp_rc_hv isr_clamp_rc_lv

.PHONY: all views test check fingers latchup signoff signoff-ff lib specify datasheets spec clean

all: views lib specify

include mk/xschem.mk
include mk/lvs.mk

views: $(CELLS:%=build/gds/%.gds) $(ESD_CELLS:%=build/abstract/%.spice) xschem

# the datasheets come from the library run, and the fast corner's run
# holds them equal to the committed ones
test: check lvs-klayout fingers latchup signoff
	$(MAKE) datasheets
	$(MAKE) signoff-ff

# tests/fingers.test plants a fault against the extracted lv clamp,
# tests/clamp.test reads the extracted hv clamp's leakage, and
# tests/char.test characterises the extracted receiver
check: views build/extracted/isr_clamp_rc_lv.spice build/extracted/isr_clamp_rc_hv.spice \
    build/extracted/isr_rx_lvds.spice build/extracted/isr_bias.spice
	$(TCLSH) tests/all.tcl

# LAYOUT
# BUILD moves the layouts and their extraction elsewhere (the protection study's variants)
BUILD ?= build

# Magic writes an rppd or rhigh without the EXTBlock, and an rhigh without
# the nSD, that the kit's LVS deck needs
RESISTOR_KIND = $(if $(filter $(CLAMP_CELLS),$(1)),rhigh,rppd)

# Magic exits 0 after an error in its script, which then writes nothing
define magic_views
	mkdir -p $(BUILD)/gds $(BUILD)/log
	rm -f $(BUILD)/gds/$(1).gds $(BUILD)/lef/$(1).lef
	$(2) ISR_BUILD=$(BUILD) $(MAGIC) $(3) > $(BUILD)/log/magic_$(1).txt 2>&1 || { tail -n 20 $(BUILD)/log/magic_$(1).txt; exit 1; }
	test -s $(BUILD)/gds/$(1).gds && test -s $(BUILD)/lef/$(1).lef || { tail -n 20 $(BUILD)/log/magic_$(1).txt; exit 1; }
	$(PYTHON_EXE) tools/tap_labels.py $(BUILD)/gds/$(1).gds $(BUILD)/gds/$(1).taps $(1)
	$(PYTHON_EXE) tools/ext_block.py $(BUILD)/gds/$(1).gds $(1) $(call RESISTOR_KIND,$(1))
endef

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: magic/%.tcl magic/lib/isr.tcl tools/tap_labels.py tools/ext_block.py
	$(call magic_views,$*,,magic/$*.tcl)

# the bias and the receiver draw their FETs with the clamps' row generator
# and route them through one channel
$(BUILD)/gds/isr_bias.gds $(BUILD)/lef/isr_bias.lef $(BUILD)/gds/isr_rx_lvds.gds $(BUILD)/lef/isr_rx_lvds.lef: magic/lib/clamp.tcl magic/lib/channel.tcl

# both clamps come from one generator
$(BUILD)/gds/isr_clamp_rc_%.gds $(BUILD)/lef/isr_clamp_rc_%.lef: magic/isr_clamp_rc.tcl magic/lib/isr.tcl magic/lib/clamp.tcl tools/tap_labels.py tools/ext_block.py
	$(call magic_views,isr_clamp_rc_$*,ISR_VARIANT=$*,magic/isr_clamp_rc.tcl)

# ABSTRACT-VIEW EXTRACTION
$(BUILD)/abstract/kit_pins.txt: tools/kit_pins.py
	mkdir -p $(BUILD)/abstract
	$(PYTHON_EXE) tools/kit_pins.py > $@.tmp && mv $@.tmp $@

# Magic's resistance extraction leaves every kit device on its net's first
# node, so tools/pulse_paths.py adds the wiring's resistance from the layout.
$(BUILD)/abstract/%.c.spice: $(BUILD)/gds/%.gds $(BUILD)/abstract/kit_pins.txt magic/extract_esd.tcl
	ISR_CELL=$* ISR_GDS=$(BUILD)/gds/$*.gds ISR_PINS=$(BUILD)/abstract/kit_pins.txt ISR_OUT=$@ \
	    $(MAGIC) magic/extract_esd.tcl > $(BUILD)/log/extract_$*.txt 2>&1 || { tail -n 20 $(BUILD)/log/extract_$*.txt; exit 1; }

.SECONDARY: $(ESD_CELLS:%=$(BUILD)/abstract/%.c.spice)

$(BUILD)/abstract/%.spice: $(BUILD)/abstract/%.c.spice tools/pulse_paths.py
	$(PYTHON_EXE) tools/pulse_paths.py $(BUILD)/gds/$*.gds $* --pins $(BUILD)/abstract/kit_pins.txt \
	    --netlist $< --out $@.tmp --report $(BUILD)/abstract/$*.paths.txt > $(BUILD)/log/paths_$*.txt 2>&1 \
	    || { tail -n 20 $(BUILD)/log/paths_$*.txt; exit 1; }
	mv $@.tmp $@

# FINGERS
# signoff's lvs and the kit's KLayout LVS both merge parallel fingers and
# compare total widths, so neither sees a device split into fingers of
# another width. signoff extract keeps one device for each drawn finger.
MOS_CELLS := isr_clamp_rc_hv isr_clamp_rc_lv isr_bias isr_rx_lvds

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice signoff/isr.toml
	mkdir -p build/log
	rm -f $@
	signoff extract signoff/isr.toml $* > build/log/extract_fingers_$*.txt 2>&1 || { tail -n 20 build/log/extract_fingers_$*.txt; exit 1; }
	test -s $@

fingers: $(MOS_CELLS:%=build/extracted/%.spice)
	$(TCLSH) tools/fingers.tcl $(MOS_CELLS)

# LATCH-UP
# The kit's deck flags an N+Activ shape only when none of it is within 20 um
# of a substrate tie, while LU.b bounds every part of it.
latchup: $(CELLS:%=build/gds/%.gds)
	status=0; for cell in $(CELLS); do $(PYTHON_EXE) tools/latchup.py build/gds/$$cell.gds $$cell || status=1; done; exit $$status

# LIBERTY
# The characteriser simulates the netlist that signoff extract writes, with
# isr_bias beside it as the receiver's bias, as signoff's own checks do.
LIB_CORNERS := tt ss ff

lib: $(LIB_CORNERS:%=build/lib/isr_%.lib)

# signoff/isr_ff.toml reads both cells from one file
build/char/isr_rx_lvds.spice: build/extracted/isr_rx_lvds.spice build/extracted/isr_bias.spice
	mkdir -p build/char
	cat $^ > $@

build/lib/isr_%.lib: build/extracted/isr_rx_lvds.spice build/extracted/isr_bias.spice char/char.tcl \
    benches/lib/pulse.tcl benches/lib/netlist.tcl benches/lib/waveform.tcl lef/isr_rx_lvds.lef
	mkdir -p build/log
	$(TCLSH) char/char.tcl --corner $* --netlist $< --bias $(word 2,$^) --out $@ --dir build/char/$* \
	    > build/log/char_$*.txt 2>&1 || { tail -n 20 build/log/char_$*.txt; exit 1; }

# the specify block holds the typical corner at the nominal point; other
# corners come from their Liberty through SDF
specify: build/verilog/isr_rx_lvds.v

build/verilog/isr_rx_lvds.v: verilog/isr_rx_lvds.v build/lib/isr_tt.lib char/specify.tcl char/lib/liberty.tcl
	mkdir -p build/verilog
	$(TCLSH) char/specify.tcl --model $< --lib build/lib/isr_tt.lib --slew 0.1 --load 0.02 --out $@

# DATASHEETS
# written from the last library run
datasheets:
	test -s build/signoff/isr/report.json || { echo "no library run in build/signoff/isr: make signoff first" >&2; exit 1; }
	$(TCLSH) tools/datasheet.tcl --run build/signoff/isr --out build/datasheets $(CELLS)
	$(TCLSH) tools/prbs_svg.tcl --run build/signoff/isr --corner ss --rate 1.0 --out build/datasheets/isr_rx_lvds_prbs_ss.svg

# SIGNOFF
# the verdict is the last line; only SIGNOFF PASS is signed off, OPEN means every failure is pending
signoff: views lib specify
	signoff run signoff/isr.toml | tee build/signoff_isr.txt
	tail -n 1 build/signoff_isr.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

signoff-ff: lib specify build/char/isr_rx_lvds.spice
	signoff run signoff/isr_ff.toml | tee build/signoff_isr_ff.txt
	tail -n 1 build/signoff_isr_ff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

spec:
	$(TCLSH) tools/slice_template.tcl

clean:
	rm -rf build
