# ilcm build
export PDK_ROOT := /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BENCHES := osc loop divider hold replica injector output_buffer logic_cosim dac
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl test signoff clean plots $(BENCHES)
all: netlist rtl

# leaf netlists, one xschem at a time: parallel ones can pick the same temporary folder
.NOTPARALLEL: netlist
netlist: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# logic for d_cosim
rtl: build/rtl/logic.vvp
build/rtl/logic.vvp: rtl/track_filter.sv rtl/cosim/track_filter_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s track_filter_cosim -o $@ $^

# one bench at one corner while designing: ILCM_CORNER=slow make osc
$(BENCHES): all
	$(PYTHON) benches/$@.py

flop: all
	$(PYTHON) benches/flop_local.py

plots:
	$(PYTHON) scripts/plots.py

test:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ilcm.toml

clean:
	rm -rf build
