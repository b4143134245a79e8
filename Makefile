# ilcm build
export PDK_ROOT := /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BENCHES := osc loop divider hold replica injector output_buffer logic_cosim dac locked cycles drift model reset logic bringup
RTL := $(addprefix rtl/,track_filter.sv freq_counter.sv band_search.sv lock_detect.sv ref_monitor.sv registers.sv sequencer.sv ilcm_logic.sv)
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl test signoff clean plots agree settle settle_long model_rows lock_range calibration logic_corners loop_corners $(BENCHES)
all: netlist rtl

# leaf netlists, one xschem at a time: parallel ones can pick the same temporary folder
.NOTPARALLEL: netlist
netlist: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# logic for d_cosim, and the register header generated from the register map
rtl: build/rtl/logic.vvp c/ilcm_registers.h
build/rtl/logic.vvp: $(RTL) rtl/cosim/ilcm_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ilcm_logic_cosim -o $@ $^

c/ilcm_registers.h: doc/registers.md scripts/registers.py
	$(PYTHON) scripts/registers.py

# one bench at one corner while designing: ILCM_CORNER=slow make osc
$(BENCHES): all
	$(PYTHON) benches/$@.py

flop: all
	$(PYTHON) benches/flop_local.py

# drift at another temperature: ILCM_TEMP=125 make drift (typical by default)

# agreement and settling runs of the model bench
agree settle: all
	$(PYTHON) benches/model.py --$@

# settling runs to the gear change, up to 4000 ns (up to about 45 CPU minutes a corner), at ILCM_CORNER;
# the logic bench's corner sets from the last model runs (make model at each corner)
settle_long: all
	$(PYTHON) benches/settle.py --limit-ns 4000 --runs settle_long

# whole transistor loop run to lock at slow and fast from two reference phases one output period
# apart (hours of CPU a run), results in build/runs/loop_corners/table.md; LOOP_JOBS runs at a time
LOOP_JOBS ?= 1
loop_corners: all
	$(PYTHON) scripts/loop_corners.py --jobs $(LOOP_JOBS)

# stored calibration from benches locked, cycles and model at tt, slow and fast of one commit,
# by hand in build/runs or from a signoff run (make calibration RUN=build/signoff/ilcm)
RUN ?= build/runs
calibration:
	$(PYTHON) scripts/calibration.py $(RUN) --name $(RUN)

logic_corners:
	$(PYTHON) scripts/logic_corners.py build/runs/model

# model rows from bench model's measured sets in tests/cases/logic_corners.json, no ngspice
model_rows:
	$(PYTHON) -m model tt
	$(PYTHON) -m model slow
	$(PYTHON) -m model fast

plots:
	$(PYTHON) scripts/plots.py

test:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ilcm.toml

clean:
	rm -rf build

CROSSINGS := divider hold dac output_buffer flop osc injector replica
.PHONY: crossings $(CROSSINGS:%=crossings_%)

# every block's shortest bench at the four crossing corners, one ngspice run at a time
crossings: all
	$(PYTHON) scripts/crossings.py

# one bench at the crossings: make crossings_hold
$(CROSSINGS:%=crossings_%): all
	$(PYTHON) scripts/crossings.py --bench $(@:crossings_%=%)

# fL on transistors at tt: the whole oscillator injected 35 MHz off centre, fL from the beat
lock_range: all
	ILCM_CORNER=tt $(PYTHON) benches/injector.py lock_range
