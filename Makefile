# Gaydiv: build the controller for the co-simulation, run the ADC, and the whole check.
# `make test` is the project's test command (README): build, script tests, signoff on every
# configuration in signoff/, then the pending list.

SHELL := /bin/bash
COSIM := build/cosim/gaydiv_ctrl_cosim.so
RTL := rtl/gaydiv_ctrl.sv rtl/gaydiv_ctrl_cosim.sv

.PHONY: all cosim layout adc switch_ron stress script-tests test clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after a source ending in .v and reorders a module's ports, so the
# wrapper (one input vector, one output vector) is given to it through a .v link; -sv keeps it
# SystemVerilog.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ln -s ../../rtl/gaydiv_ctrl_cosim.sv gaydiv_ctrl_cosim.v && \
	  ngspice vlnggen -- -sv gaydiv_ctrl_cosim.v ../../rtl/gaydiv_ctrl.sv > vlnggen.log 2>&1 || \
	  { cat vlnggen.log; exit 1; }
	test -s $(COSIM)

# The drawn network: Magic runs the script and writes the GDS that signoff/cdn.toml checks.
layout: build/layout/cdn.gds

build/layout/cdn.gds: layout/cdn.tcl
	rm -f $@ && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cdn.tcl \
	  > build/layout/cdn.log 2>&1 || { cat build/layout/cdn.log; exit 1; }
	test -s $@

# The whole-circuit conversion at the typical corner: four codes, wake time, power.
adc: cosim
	signoff sim signoff/gaydiv.toml adc --corner tt

# Each switch class's on-resistance over its node range (design review R2): the project's own
# figures, not a locked row, at the slow-cold corner and at the fast-hot corner with a 1.62 V supply.
# It runs on the schematic, because it instantiates the network's booster subcircuit, which the
# extracted network does not keep.
switch_ron:
	signoff sim signoff/gaydiv.toml switch_ron --corner ss_cold --schematic
	signoff sim signoff/gaydiv.toml switch_ron --corner ff_hot --at vdd=1.62 --schematic

# The stress figure's script, on small inputs of its own (tests/cases/stress).
script-tests:
	python3 tests/test_stress.py

# The stress row alone: the whole circuit at ff_hot.
stress: cosim
	signoff sim signoff/gaydiv.toml stress --corner ff_hot --out build/signoff/stress

# The project's test command: the script's tests, then signoff on every configuration. signoff's
# verdict decides the exit status (OPEN exits 0, FAIL 1); the pending list is printed whatever it
# says.
test: cosim build/layout/cdn.gds
	@status=0; \
	$(MAKE) --no-print-directory script-tests || status=1; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory switch_ron || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
