# ilcm build
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl test signoff clean
all: netlist rtl

# leaf netlists
netlist: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ilcm.toml

clean:
	rm -rf build
