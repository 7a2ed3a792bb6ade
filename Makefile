PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel_follower comparator ramp_selector ramp_generator
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlists channel test

all: channel

build: netlists cosim

netlists: $(NETLISTS)

# CHANNEL AT TYPICAL
channel: build
	signoff sim signoff/channel.toml channel --corner tt

# CI
# signoff run exits 0 on PASS and on OPEN, where every failure is on signoff/pending.
test: build
	python3 -m pytest -q tests
	signoff run signoff/channel.toml

# XSCHEM NETLISTS
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# D_COSIM MODELS
# vlnggen names the library after the first .v file, so each wrapper is built in its own folder.
COSIM := channel_cosim
RTL := rtl/sequencer.sv rtl/column_logic.sv
channel_cosim_RTL := $(RTL)

.PHONY: cosim
cosim: $(COSIM:%=build/cosim/%.so)

.SECONDEXPANSION:
build/cosim/%.so: tb/cosim/%.v $$($$*_RTL)
	@rm -rf build/cosim/$*.d && mkdir -p build/cosim/$*.d
	cp $< $($*_RTL) build/cosim/$*.d/
	cd build/cosim/$*.d && ngspice vlnggen $*.v $(notdir $($*_RTL)) > vlnggen.log 2>&1
	@test -s build/cosim/$*.d/$*.so || { cat build/cosim/$*.d/vlnggen.log; exit 1; }
	cp build/cosim/$*.d/$*.so $@

# LOGIC BENCHES
build/tb/%: tb/%.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $< $(RTL)

.PHONY: logic logic-reset
logic: build/tb/logic_tb
	@vvp -n $<

logic-reset: build/tb/logic_reset_tb
	@vvp -n $<
