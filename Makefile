# Modulator IP: simulation and sign-off

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: all check-env dsm test signoff switches clean

all: dsm

check-env:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the sky130A kit must be under it)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: no sky130A kit under PDK_ROOT"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }

# WHOLE MODULATOR AT ONE CORNER
dsm: check-env
	$(SIGNOFF) sim signoff/dsm.toml dsm_dc --corner $(CORNER)

# TESTS AND SIGN-OFF
test: check-env signoff

signoff: check-env
	@status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	done; \
	exit $$status

# SWITCH RUN
switches: check-env
	@echo "switch run not yet written"; exit 1

clean:
	rm -rf build
