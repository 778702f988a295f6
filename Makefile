# Downconversion mixer

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON_BOOT ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := gm quad core load bias
CORNERS := tt,ss_cold,ss_hot,ff_cold
CROSSED := ff_hot_low,ff_hot_low_wcs,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ss_cold_high,sf_hot_low,fs_cold_low
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PLOT := $(if $(PYTHON_EXE),$(PYTHON_EXE),klayout -zz -r)

.PHONY: all sim test signoff check twotone curves mismatch startup crossed edges interface layout extract layout-png clean

all: sim

# Make the Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Simulate the typical corner, without mismatch, with the pin figures
# Every bench runs even when a row is missed, each row in the ranges it is
# defined for, and the exit code says whether any was missed.
sim: $(VENV)/ready extract
	@mkdir -p build/sim; status=0; \
	signoff sim signoff/downmix.toml tone --corner tt --samples 0 -j $(JOBS) --out build/sim/tone 2>&1 | tee build/sim/tone.log || status=$$?; \
	signoff sim signoff/downmix.toml twotone --corner tt --out build/sim/twotone 2>&1 | tee build/sim/twotone.log || status=$$?; \
	signoff sim signoff/downmix.toml step --corner tt --out build/sim/step 2>&1 | tee build/sim/step.log || status=$$?; \
	signoff sim signoff/downmix.toml ifpole --corner tt --at hi=1,0 --out build/sim/ifpole 2>&1 | tee build/sim/ifpole.log || status=$$?; \
	signoff sim signoff/downmix.toml hi_settle --corner tt -j 2 --out build/sim/hi_settle 2>&1 | tee build/sim/hi_settle.log || status=$$?; \
	signoff sim signoff/downmix.toml interface --corner tt --out build/sim/interface 2>&1 | tee build/sim/interface.log || status=$$?; \
	missed=$$(cat build/sim/*.log | grep -c '^row .*, missed') || true; \
	echo "make: $$missed rows missed at tt (build/sim/*.log); every open item is listed in signoff/pending"; \
	exit $$status

# Draw every block but the tank, each with its LEF abstract
layout:
	for block in $(BLOCKS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl </dev/null || exit 1; \
	done

# Extract the drawn blocks, and merge their fingers back into devices for the whole-mixer runs
extract: layout
	for block in $(BLOCKS); do \
	  signoff extract signoff/$$block.toml $$block || exit 1; \
	  $(PYTHON_BOOT) layout/merge_fingers.py build/extracted/$$block.spice build/extracted/$${block}_merged.spice || exit 1; \
	done

# Plot the drawn blocks into doc/
layout-png: layout
	$(PLOT) layout/plot.py

# Run the measurement tests
test: $(VENV)/ready
	$(PYTHON) -m pytest -v tests

# Sign off every configuration, then list the open items
# The list is printed whether or not a run failed, and a failed run still fails.
signoff: $(VENV)/ready extract
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || { status=1; break; }; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

# Run the two-tone at -45 and -40 dBm per tone, high range, every corner,
# and the model bench beside it
twotone: $(VENV)/ready extract
	signoff sim signoff/downmix.toml twotone_slope --corner $(CORNERS) -j $(JOBS) --out build/twotone
	signoff sim signoff/downmix.toml model --corner $(CORNERS) -j $(JOBS) --out build/twotone-model
	$(PYTHON) benches/compare_twotone.py build/twotone/spec build/twotone-model/spec

# Run the two-tone sweep and the step bench, then plot them into doc/
curves: $(VENV)/ready extract
	signoff sim signoff/downmix.toml sweep --corner tt --out build/curves/sweep -j $(JOBS)
	signoff sim signoff/downmix.toml step --corner $(CORNERS) -j $(JOBS) --out build/curves/step
	$(PYTHON) doc/plots.py

# Run the 30-seed tone bench in both ranges at every corner
mismatch: $(VENV)/ready extract
	signoff sim signoff/downmix.toml tone --corner $(CORNERS) --samples 30 --at hi=1,0 -j $(JOBS) --out build/mismatch

# Ramp the supply from 0 in 1 us and compare with a run from the operating point
startup: $(VENV)/ready extract
	signoff sim signoff/downmix.toml startup --corner $(CORNERS) -j $(JOBS) --out build/startup

# Run the tone at both channel edges, high range, at tt
edges: $(VENV)/ready extract
	signoff sim signoff/downmix.toml edge --corner tt --at channel=2405,2480 -j 2 --out build/edges

# Run the integrator's pin figures and the range flip at every corner
interface: $(VENV)/ready extract
	signoff sim signoff/downmix.toml interface --corner $(CORNERS) -j $(JOBS) --out build/interface
	signoff sim signoff/downmix.toml hi_settle --corner $(CORNERS) -j $(JOBS) --out build/hi_settle

# Run the shortest benches at the crossed corners
crossed: $(VENV)/ready extract
	signoff sim benches/crossed.toml tone step ifpole --corner $(CROSSED) --samples 0 --at hi=1 -j $(JOBS) --out build/crossed

clean:
	rm -rf build $(VENV)
