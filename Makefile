PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl convert test pytest signoff clean

all: rtl

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/kahcds_pkg.sv rtl/clock_gate.sv rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# one transistor conversion at tt, trim found on transistors first
convert: rtl
	signoff sim signoff/kahcds.toml channel --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
