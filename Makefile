# Modulator IP: simulation and sign-off

SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check-env dsm model model-sweep test signoff layout layout-png switches crossings clean

all: dsm

check-env:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the sky130A kit must be under it)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "error: no sky130A kit under PDK_ROOT ($$PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: signoff is not on PATH (the project's sign-off tool)"; exit 1; }

# WHOLE MODULATOR AT ONE CORNER
dsm: check-env extracted
	$(SIGNOFF) sim signoff/dsm.toml dsm_dc --corner $(CORNER)

# MODEL
# The model bench at one corner: block runs, then the model's sine and DC runs.
model: check-env layout extracted
	$(SIGNOFF) sim signoff/dsm.toml model --corner $(CORNER)

# DC sweep of the model from -1 to +1 of full scale at three corners, outside CI.
model-sweep: check-env layout extracted
	$(PYTHON) scripts/model_sweep.py

# LAYOUT
layout: build/gds/int1.gds

build/gds/int1.gds: layout/int1.py circuits/int1.spice circuits/ota1.spice circuits/bootsw.spice
	$(LAYOUT_PYTHON) layout/int1.py $@

# EXTRACTED INT1
# Magic's extraction with the parallel fingers of each device joined into one instance, which
# signoff matches against the schematic before any bench simulates it.
.PHONY: extracted
extracted: build/extracted/int1_merged.spice

build/extracted/int1_merged.spice: build/gds/int1.gds scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/int1.toml int1 -D int1_extracted=
	$(PYTHON) scripts/merge_fingers.py build/extracted/int1.spice $@

# picture of the layout for the documents
layout-png: build/gds/int1.gds
	$(LAYOUT_PYTHON) scripts/layout_png.py $< doc/int1_layout.png

# DATASHEET PLOTS
# Plots from the last sign-off run of signoff/dsm.toml, plus a quantizer sweep of their own.
DATASHEET_RUN ?= build/signoff/dsm
DATASHEET_RUN_NAME ?= signoff run signoff/dsm.toml
.PHONY: datasheet
datasheet: check-env
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/datasheet_plots.py --run $(DATASHEET_RUN) --run-name "$(DATASHEET_RUN_NAME)" --out doc --quant

# RESULTS TABLE
# Written into the README and the datasheet from the last sign-off runs; name the run.
RESULTS_RUN ?= the last signoff run of signoff/dsm.toml, signoff/int1.toml and signoff/modes.toml
.PHONY: results
results:
	$(PYTHON) scripts/results_table.py --run-name "$(RESULTS_RUN)" build/signoff/dsm build/signoff/int1 build/signoff/modes

# TESTS AND SIGN-OFF
test: test-measure signoff

# The configurations run side by side, each into its own log, which is printed when all are done.
# Each takes its share of the machine's cores, in eighths, at least one, so that together they
# fill the machine and no more: on more, the runs slowed each other and cost more core-minutes.
# modes holds three whole-circuit runs, the longest of CI, so it takes three.
CORES ?= $(shell nproc)
SHARE_dsm = 3
SHARE_int1 = 2
SHARE_modes = 3
signoff: check-env layout extracted
	@mkdir -p build
	@pids=(); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in dsm) share=$(SHARE_dsm);; int1) share=$(SHARE_int1);; modes) share=$(SHARE_modes);; \
	    *) echo "error: no core share for $$config"; exit 1;; esac; \
	  jobs=$$(( $(CORES) * share / 8 )); [ $$jobs -ge 1 ] || jobs=1; \
	  echo "$$name: signoff run -j $$jobs"; \
	  $(SIGNOFF) run $$config -j $$jobs > build/$$name.signoff.log 2>&1 & pids+=($$!); \
	done; \
	status=0; \
	for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# spectrum measurement tests, numpy only
.PHONY: test-measure
test-measure:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
crossings: check-env layout extracted
	$(PYTHON) scripts/crossings.py

# CHOPPED OFFSET
# Closed-loop chopped offset at tt, outside CI: four mismatch samples, with the seeds of
# int1_toggle_charge's first four, and the matched circuit. chop-resolution reads the known
# inputs on the matched circuit, two fits a run.
.PHONY: chop-offset chop-resolution drift
JOBS ?= 2
CHOP_SAMPLES ?= 4
chop-offset: check-env extracted
	$(SIGNOFF) sim benches/chop_offset.toml int1_chop_offset --corner tt --samples $(CHOP_SAMPLES) --at known=0 -j $(JOBS)

chop-resolution: check-env extracted
	$(SIGNOFF) sim benches/chop_offset.toml int1_chop_offset --corner tt --samples 0 -j $(JOBS)

# OFFSET DRIFT
# A few mismatch samples at -20, 27 and 85 C, outside CI: int1_offset with CHOP low and the
# toggle-charge residual with CHOP high.
DRIFT_SAMPLES ?= 3
drift: check-env extracted
	$(PYTHON) scripts/drift.py --extracted --samples $(DRIFT_SAMPLES) --jobs $(JOBS)

# SWITCH RUN
switches: check-env
	$(PYTHON) scripts/switches.py

# CALIBRATION LOGIC
.PHONY: cal-sim
cal-sim:
	$(SIGNOFF) sim signoff/dsm.toml cal_sim --corner tt

# CALIBRATION LOGIC THROUGH THE FLOW
# The target shares its name with the flow/ folder, so it must stay phony.
.PHONY: flow
flow: check-env
	flow/run.sh build/flow

clean:
	rm -rf build
