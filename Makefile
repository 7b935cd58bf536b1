#------------------------------------------------------------------------------
# Makefile  netlists, tests and sign-off of didfabricpll
#------------------------------------------------------------------------------
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/didfabricpll.toml
CORNER   ?= tt

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist test loop loop-behavioural sim signoff clean

all: netlist

# Schematics to SPICE
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	tclsh tools/netlist.tcl $< build/xschem

# Measurement tests
test: netlist
	$(PYTHON) -m pytest -q tests

# Locked loop at one corner
loop: netlist
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Behavioural loop, a bench aid
loop-behavioural:
	mkdir -p build/loop_behavioural
	cp spice/didfabricpll.spice benches/aids/behavioural.spice benches/loop_behavioural.sp build/loop_behavioural/
	cd build/loop_behavioural && ngspice -b loop_behavioural.sp -o loop.log
	$(PYTHON) -m measure.loop build/loop_behavioural

# One bench at one corner
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
