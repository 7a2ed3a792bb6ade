PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel_follower comparator ramp_selector ramp_generator
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlists channel test

all: channel

build: netlists lumped cosim layout

netlists: $(NETLISTS)

# CHANNEL AT TYPICAL
channel: build
	signoff sim signoff/channel.toml channel --corner tt
	python3 -m adc.channel_table build/signoff/channel.sim.channel/spec/channel/tt/command.log build/signoff/channel.sim.channel/spec/table.md

# CI
# signoff run exits 0 on PASS and on OPEN, where every failure is on signoff/pending. The drawn
# generator's configuration runs beside the channel's on two jobs. The channel's takes one job fewer than
# the cores (seven of eight), one more than the cores left, because its line runs hold three of them for
# most of the run. Its bench time-outs are wall time, so on fewer cores it takes fewer jobs.
CHANNEL_JOBS := $(shell n=$$(nproc); echo $$(( n > 2 ? n - 1 : 1 )))
test: build
	python3 -m pytest -q tests
	@mkdir -p build
	signoff run -j 2 signoff/ramp_generator.toml > build/ramp_generator.signoff.log 2>&1 & generator=$$!; \
	signoff run -j $(CHANNEL_JOBS) signoff/channel.toml; channel=$$?; \
	wait $$generator; drawn=$$?; \
	cat build/ramp_generator.signoff.log; \
	test $$channel -eq 0 && test $$drawn -eq 0

# CROSSINGS
# The shortest bench of each block at the crossings of the supply and temperature ranges, outside CI.
CROSSINGS := slow_cold fast_hot_low ss_rc_low ff_rc_high
.PHONY: crossings
crossings: build
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml ramps column swap rin_path overexposed --corner $$corner --samples 0 -j 3 \
	    --out build/crossings/$$corner | tee build/crossings/$$corner.txt || exit 1; \
	done

# XSCHEM NETLISTS
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# LAYOUT
# The generator core, drawn by one klayout.db script. $(PYTHON_EXE) is the Python that carries klayout.
PYTHON_EXE ?= python3
.PHONY: layout
layout: build/gds/ramp_generator.gds

build/gds/ramp_generator.gds: layout/ramp_generator.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/ramp_generator.py $@

# DATASHEET PLOTS
# Each plot reads one run folder, by default the one that signoff run signoff/channel.toml leaves
# (RUN=... for another). python3 reaches the klayout module through the machine image's site path.
RUN ?= build/signoff/channel/spec
.PHONY: plots plot-ramps plot-codes plot-noise plot-layout
plots: plot-ramps plot-codes plot-noise plot-layout

plot-ramps:
	python3 -m plots.ramps $(RUN) doc/img/line_ramps.png

plot-codes:
	python3 -m plots.codes $(RUN) doc/img/code_error.png

plot-noise:
	python3 -m adc.plot_noise_ratio $(RUN)/model/tt doc/img/dark_noise_ratio.png

plot-layout: build/gds/ramp_generator.gds
	python3 -m plots.layout $< doc/img/generator_layout.png

# SCHEMATIC FIGURES
# xschem's own PNG export, under a virtual X server (xvfb-run, from the Debian package xvfb).
.PHONY: schematics
schematics:
	for cell in $(CELLS); do python3 -m plots.schematic cells/$$cell.sch doc/img/schematic_$$cell.png || exit 1; done

# NETLIST COMPARE
# The cell netlists of this tree against those of another revision (REF), device by device, after a
# schematic is redrawn.
REF ?= main
.PHONY: netlist-compare
netlist-compare: $(NETLISTS)
	@rm -rf build/netlist_ref && mkdir -p build/netlist_ref/cells $(HOME)/.xschem
	for cell in $(CELLS); do \
	  git show $(REF):cells/$$cell.sch > build/netlist_ref/cells/$$cell.sch || exit 1; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlist_ref build/netlist_ref/cells/$$cell.sch || exit 1; \
	done
	status=0; for cell in $(CELLS); do \
	  python3 -m adc.netlist_compare build/netlist_ref/$$cell.spice build/netlist/$$cell.spice || status=1; \
	done; exit $$status

# LUMPED COLUMNS
# The other 310 columns of the channel as one column and one pixel with every device 310-fold, the
# ten test columns as one tenfold column for the slope trim, and nine of them as one ninefold column
# beside the dark line's one.
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.PHONY: lumped
lumped: build/lumped/column_x310.spice build/lumped/column_x10.spice build/lumped/column_x9.spice

build/lumped/column_x%.spice: adc/lump.py spice/column.spice spice/pixel.spice $(NETLISTS)
	python3 -m adc.lump -n $* --top column --top pixel --top pixel_line -o $@ spice/column.spice spice/pixel.spice $(NETLISTS) $(STDCELLS)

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

# OPENROAD FLOW
# The logic through the stock flow, then its violations and its slacks at the slow and fast corners.
.PHONY: flow
flow:
	python3 -m flow.run

# LOGIC BENCHES
build/tb/%: tb/%.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $< $(RTL)

.PHONY: logic logic-reset
logic: build/tb/logic_tb
	@vvp -n $<

logic-reset: build/tb/logic_reset_tb
	@vvp -n $<

# COLUMN EQUIVALENCE
# Proves the column logic cycle-equal to a reference copy of column_logic.sv given as REFERENCE.
.PHONY: logic-equivalence
logic-equivalence:
	@test -f "$(REFERENCE)" || { echo "logic-equivalence: REFERENCE must name a column_logic.sv" >&2; exit 1; }
	@mkdir -p build/equivalence
	cp $(REFERENCE) build/equivalence/column_logic_reference.sv
	yosys -q -l build/equivalence/column.log tb/formal/column_equivalence.ys
	@grep -E "are proven|successfully" build/equivalence/column.log
