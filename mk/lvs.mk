TCLSH ?= tclsh
LVS_CELLS ?= isr_esd_dual isr_esd_sec isr_clamp_rc_hv isr_clamp_rc_lv isr_term100 isr_bias isr_rx_lvds
LVS_MODE ?= deep

.PHONY: lvs-klayout

lvs-klayout: $(LVS_CELLS:%=build/gds/%.gds) $(LVS_CELLS:%=build/xschem/lvs/%.spice)
	$(TCLSH) tools/lvs_klayout.tcl --mode $(LVS_MODE) $(LVS_CELLS)
