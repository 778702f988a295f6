# Downconversion mixer

PYTHON_BOOT ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PLOT := $(if $(PYTHON_EXE),$(PYTHON_EXE),klayout -zz -r)

.PHONY: all sim test signoff check clean layout layout-png

all: sim

# Make the Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Simulate the typical corner in both ranges, without mismatch
# Every bench runs even when a row is missed, and the exit code says whether any was.
sim: $(VENV)/ready
	@status=0; \
	signoff sim signoff/downmix.toml tone --corner tt --samples 0 || status=$$?; \
	signoff sim signoff/downmix.toml step --corner tt || status=$$?; \
	signoff sim signoff/downmix.toml ifpole --corner tt --at hi=1,0 || status=$$?; \
	exit $$status

# Draw the core
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null

# Plot the drawn core
layout-png: layout
	$(PLOT) layout/plot.py

# Run the measurement tests
test: $(VENV)/ready
	$(PYTHON) -m pytest -v tests

# Sign off every configuration, then list the open items
signoff: $(VENV)/ready
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build $(VENV)
