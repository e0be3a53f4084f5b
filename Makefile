# Modulator IP: simulation and sign-off

SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check-env dsm test signoff layout layout-png switches crossings clean

all: dsm

check-env:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the sky130A kit must be under it)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: no sky130A kit under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: signoff is not on PATH (the project's sign-off tool)"; exit 1; }

# WHOLE MODULATOR AT ONE CORNER
dsm: check-env
	$(SIGNOFF) sim signoff/dsm.toml dsm_dc --corner $(CORNER)

# LAYOUT
layout: build/gds/int1.gds

build/gds/int1.gds: layout/int1.py circuits/int1.spice circuits/ota1.spice circuits/bootsw.spice
	$(LAYOUT_PYTHON) layout/int1.py $@

# picture of the layout for the documents
layout-png: build/gds/int1.gds
	$(LAYOUT_PYTHON) scripts/layout_png.py $< doc/int1_layout.png

# TESTS AND SIGN-OFF
test: signoff

# The configurations run side by side, each into its own log, which is printed when all are done.
signoff: check-env layout
	@mkdir -p build
	@pids=(); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1 & pids+=($$!); \
	done; \
	status=0; \
	for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
crossings: check-env layout
	$(PYTHON) scripts/crossings.py

# SWITCH RUN
switches: check-env
	$(PYTHON) scripts/switches.py

clean:
	rm -rf build
