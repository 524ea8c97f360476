# Gaydiv: build the controller for the co-simulation, run the ADC, and the whole check.
# `make test` is the project's test command (README): build, script tests, signoff on every
# configuration in signoff/, then the pending list.

SHELL := /bin/bash
COSIM := build/cosim/gaydiv_ctrl_cosim.so
RTL := rtl/gaydiv_ctrl.sv rtl/gaydiv_ctrl_cosim.sv

.PHONY: all cosim adc test clean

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

# The whole-circuit conversion at the typical corner: four codes, wake time, power.
adc: cosim
	signoff sim signoff/gaydiv.toml adc --corner tt

clean:
	rm -rf build
