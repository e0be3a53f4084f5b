# Modulator IP: simulation and sign-off

SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check-env dsm test signoff switches clean

all: dsm

check-env:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the sky130A kit must be under it)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: no sky130A kit under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: signoff is not on PATH (the project's sign-off tool)"; exit 1; }

# WHOLE MODULATOR AT ONE CORNER
dsm: check-env
	$(SIGNOFF) sim signoff/dsm.toml dsm_dc --corner $(CORNER)

# TESTS AND SIGN-OFF
test: signoff

signoff: check-env
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  set -o pipefail; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/$$name.signoff.log || status=1; \
	done; \
	exit $$status

# SWITCH RUN
switches: check-env
	$(PYTHON) scripts/switches.py

clean:
	rm -rf build
