TCLSH ?= tclsh
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all hbm sync pair checker clean

all: hbm sync pair checker

hbm:
	@$(TCLSH) hbm.tcl

sync:
	@$(TCLSH) sync.tcl

pair:
	@$(TCLSH) pair.tcl

checker:
	@$(TCLSH) checker.tcl

clean:
	rm -rf run
