#------------------------------------------------------------------------------
# Makefile  netlists, tests and sign-off of didfabricpll
#------------------------------------------------------------------------------
PYTHON   ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/didfabricpll.toml
CORNER   ?= tt

# one BLAS thread a process: the benches and tests run side by side
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlist layout layout-plot band-ratio test loop loop-behavioural sim signoff clean

all: netlist layout

# Python packages, the time command and Icarus, once a machine
setup: build/setup.done

build/setup.done:
	command -v /usr/bin/time >/dev/null || { apt-get update -q && apt-get install -y -q time; }
	command -v iverilog >/dev/null || { apt-get update -q && apt-get install -y -q iverilog; }
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib cocotb pytest
	mkdir -p build && touch $@

# Schematics to SPICE, and the vco schematic under its own names for
# device figures beside a drawn vco
netlist: $(NETLISTS) build/xschem/vco_schematic.spice

build/xschem/vco_schematic.spice: build/xschem/vco.spice tools/schematic_twin.tcl
	tclsh tools/schematic_twin.tcl $< $@

# a leaf's netlist holds its sub-schematics, so any schematic change re-netlists
build/xschem/%.spice: $(SCHEMATICS) $(wildcard xschem/*.sym)
	tclsh tools/netlist.tcl xschem/$*.sch build/xschem

# Drawn vco: GDS by Magic from the layout script, never committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	test -s $@

# Layout plot for the documents
layout-plot: build/layout/vco.gds
	$(PYTHON_EXE) tools/layout_plot.py $< doc/plots/vco_layout.png

# Extracted against schematic frequency of every band, at every corner
# (six oscillator runs, about 15 minutes); the table goes to the documents
band-ratio: setup netlist layout
	$(PYTHON) tools/band_ratio.py > build/band_ratio.md
	cp build/band_ratio.md doc/band_ratio.md

# Measurement tests
test: setup netlist
	$(PYTHON) -m pytest -q tests

# Locked loop at one corner
loop: setup netlist
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Behavioural loop, a bench aid
loop-behavioural:
	mkdir -p build/loop_behavioural
	cp spice/didfabricpll.spice benches/aids/behavioural.spice benches/loop_behavioural.sp build/loop_behavioural/
	cd build/loop_behavioural && ngspice -b loop_behavioural.sp -o loop.log
	$(PYTHON) -m measure.loop build/loop_behavioural

# One bench at one corner
sim: setup netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup netlist
	signoff run $(CONFIG)

clean:
	rm -rf build

# Control logic: self-checking bench around the plant model
.PHONY: logic reset-test logic-lint
logic: setup
	$(PYTHON) benches/logic/run.py

# Reset test of the control logic in Icarus
reset-test:
	tclsh benches/logic/reset.tcl

# The kit's functional model of its clock gate, compiled unchanged
KIT_VERILOG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS   := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
KIT_DEFINES  := -DFUNCTIONAL -DUNIT_DELAY=
KIT_TYPICAL  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Lint and generic synthesis of the control logic, the kit cells as library
logic-lint:
	verilator --lint-only -Wall --timescale 1ns/1ps rtl/kit_cells.vlt $(KIT_DEFINES) \
	  $(addprefix -v ,$(KIT_MODELS)) rtl/pll_control.sv --top-module pll_control
	mkdir -p build/synth
	cd build/synth && TMPDIR=/tmp yosys -q -l synth.log -p "read_liberty -lib $(KIT_TYPICAL); read_slang ../../rtl/pll_control.sv; synth -top pll_control; check -assert"

# Model bench at every corner, then the plots of doc/plots from its runs
MODEL_CORNERS := tt ss_hot ff_cold
MODEL_RUNS    := $(foreach corner,$(MODEL_CORNERS),build/plots/$(corner)/spec/model/$(corner))
.PHONY: plots
plots: setup netlist
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/plots/$$corner || echo "model bench at $$corner: a row missed or the run failed"; \
	done
	$(PYTHON) tools/model_plots.py --out doc/plots $(MODEL_RUNS)

# Lock transient plot of doc/plots from a loop bench run at tt
LOOP_RUN ?= build/signoff/didfabricpll.sim.loop/spec/loop/tt
.PHONY: loop-plot
loop-plot: setup
	$(PYTHON) tools/loop_plot.py --out doc/plots $(LOOP_RUN)

# Datasheet tables from the outputs of one sign-off run, named by its commit:
# make datasheet RUN=path/to/build/signoff COMMIT=abc1234
RUN ?= build/signoff
.PHONY: datasheet
datasheet:
	@test -n "$(COMMIT)" || { echo "make datasheet: give COMMIT, the commit of the run in $(RUN)"; exit 1; }
	$(PYTHON) tools/datasheet_tables.py --run $(RUN) --commit $(COMMIT) --out doc/datasheet_tables.rst

# Control logic through the kit's stock OpenROAD flow, afresh into build/flow
FLOW_GDS := build/flow/results/sky130hd/pll_control/base/6_final.gds
.PHONY: flow flow-plot
flow:
	tclsh flow/run.tcl

# Routed layout plot for the documents, from the flow's GDS
flow-plot:
	test -s $(FLOW_GDS) || { echo "no routed GDS: run make flow first"; exit 1; }
	$(PYTHON_EXE) tools/flow_plot.py $(FLOW_GDS) doc/plots/flow_layout.png

# Kit's KLayout rules on the flow's GDS: front end, back end and grid
FLOW_DRC_DECK := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
.PHONY: flow-drc
flow-drc:
	test -s $(FLOW_GDS) || { echo "no routed GDS: run make flow first"; exit 1; }
	mkdir -p build/flow_drc && rm -f build/flow_drc/drc.xml
	klayout -b -rd input=$(abspath $(FLOW_GDS)) -rd report=$(abspath build/flow_drc/drc.xml) \
	  -rd feol=true -rd beol=true -rd offgrid=true -rd thr=2 -r $(FLOW_DRC_DECK) \
	  > build/flow_drc/drc.log 2>&1 || { tail -20 build/flow_drc/drc.log; exit 1; }
	count=$$(grep -c '<item>' build/flow_drc/drc.xml); echo "drc_violations = $$count"; test "$$count" -eq 0

# Control logic of the wake bench's d_cosim, an Icarus image, with the kit's
# model of its clock gate. Its ladder wait is cut to 1 cycle: the run starts
# with the ladder settled, but it resets into standby, so the wait that a
# reset leaves for the first wake runs on its standby exit.
.PHONY: cosim
cosim: build/cosim/pll_control_cosim.vvp

build/cosim/pll_control_cosim.vvp: rtl/pll_control_cosim.sv rtl/pll_control.sv
	mkdir -p build/cosim
	iverilog -g2012 $(KIT_DEFINES) -s pll_control_cosim -Ppll_control_cosim.SETTLE_CYCLES=1 -o $@ $^ $(KIT_MODELS)

# Whole wake run on transistors, standby exit to lock detect: about 30 CPU
# minutes or more at tt, so CI's wake bench splits it. Its includes come from the
# last wake bench run at the corner (make sim BENCH=wake).
WAKE_RUN := $(CURDIR)/build/signoff/didfabricpll.sim.wake/spec/wake/$(CORNER)
.PHONY: wake-full
wake-full: cosim
	test -s $(WAKE_RUN)/cells.spice || { echo "no wake bench run at $(CORNER): make sim BENCH=wake first"; exit 1; }
	mkdir -p build/wake_full
	cp build/cosim/pll_control_cosim.vvp build/wake_full/
	SIGNOFF_DIR=$(CURDIR)/build/wake_full SIGNOFF_HEADER=$(WAKE_RUN)/header.spice \
	  SIGNOFF_NETLIST=$(WAKE_RUN)/cells.spice tclsh benches/run.tcl wake wake_full

# clk_out's gate through a wake, lock and standby with the whole macro on
# transistors: about 22 CPU minutes at tt, so CI's wake bench runs it with the
# oscillator and divider behavioural. Its includes come from the last wake
# bench run at the corner (make sim BENCH=wake).
.PHONY: wake-gate-full
wake-gate-full: cosim
	test -s $(WAKE_RUN)/wake_fit.spice || { echo "no wake bench run at $(CORNER): make sim BENCH=wake first"; exit 1; }
	mkdir -p build/wake_gate_full
	cp build/cosim/pll_control_cosim.vvp $(WAKE_RUN)/wake_fit.spice build/wake_gate_full/
	SIGNOFF_DIR=$(CURDIR)/build/wake_gate_full SIGNOFF_HEADER=$(WAKE_RUN)/header.spice \
	  SIGNOFF_NETLIST=$(WAKE_RUN)/cells.spice tclsh benches/run.tcl wake wake_gate_full

# Whole sequence on transistors from reset: band search from band 4, lock,
# capture, standby, wake with the kept codes and relock, a recorded run
# outside CI (doc/wake.md, section 5). Its includes come from the last wake
# bench run at the corner (make sim BENCH=wake CORNER=...), or from another
# run folder given as WAKE_RUN=folder. ngspice starts with the kit's own
# start-up file, as under signoff: without it the kit's cells stop on a fatal
# model check at ss_hot.
SEQUENCE_RUN := $(CURDIR)/build/wake_sequence_$(CORNER)
.PHONY: wake-sequence
wake-sequence: cosim
	test -s $(WAKE_RUN)/cells.spice || { echo "no wake bench run at $(CORNER): make sim BENCH=wake CORNER=$(CORNER) first"; exit 1; }
	mkdir -p $(SEQUENCE_RUN)
	cp build/cosim/pll_control_cosim.vvp $(SEQUENCE_RUN)/
	cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit $(SEQUENCE_RUN)/.spiceinit
	SPICE_USERINIT_DIR=$(SEQUENCE_RUN) SIGNOFF_DIR=$(SEQUENCE_RUN) SIGNOFF_HEADER=$(WAKE_RUN)/header.spice \
	  SIGNOFF_NETLIST=$(WAKE_RUN)/cells.spice tclsh benches/run.tcl wake_sequence
