SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic layout picture measures sim modes crossings test clean

all: logic

logic: build/logic/cuatick_test_gates.spice build/logic/cuatick_test.vvp

build/logic/cuatick_test_gates.spice: rtl/cuatick_test.sv rtl/synth.ys rtl/gates_spice.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log rtl/synth.ys

build/logic/cuatick_test.vvp: rtl/cuatick_test.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# drawn in under a second, so always redrawn
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/cuatick_layout.py build/gds/cuatick_timing.gds

picture: layout
	$(PYTHON_EXE) layout/cuatick_picture.py build/gds/cuatick_timing.gds doc/cuatick_timing.png

sim: logic
	$(SIGNOFF) sim signoff/cuatick.toml period --corner tt --samples 0
	$(SIGNOFF) sim signoff/cuatick.toml power --corner tt --samples 0

# mode changes and crossings, run by hand and not in CI
OUTSIDE := bench/outside_ci.toml

modes: logic layout
	$(SIGNOFF) sim $(OUTSIDE) startup --corner tt,slow,fast --at supply_ramp=1 --out build/signoff/modes_supply
	$(SIGNOFF) sim $(OUTSIDE) en_drop test_phase_a test_phase_b test_idle --corner tt --out build/signoff/modes

crossings: logic layout
	$(SIGNOFF) sim $(OUTSIDE) bias comparator period --corner slow_cold,fast_hot_low,ff_wcs,ss_bcs --samples 0 --out build/signoff/crossings

measures:
	python3 tests/measures.py

test: logic layout measures
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
