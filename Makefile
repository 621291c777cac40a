PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl convert layout layout-png datasheet test pytest signoff clean

all: rtl layout

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/kahcds_pkg.sv rtl/clock_gate.sv rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# the drawn integrator core, from the kit's PCells
layout:
	$(PYTHON_EXE) layout/integrator.py

layout-png: layout
	$(PYTHON_EXE) layout/integrator.py --png doc/integrator_layout.png

# the datasheet's curves, from a signoff run of signoff/kahcds.toml
RUN ?= build/signoff/kahcds

datasheet: layout-png
	$(PYTHON) doc/plots.py $(RUN)

# one transistor conversion at tt, trim and D_off from the calibration on the model
convert: rtl layout
	signoff sim signoff/kahcds.toml channel --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
