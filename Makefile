# korlin-boost
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/korlin_boost.toml
# every configuration, but the locked limits and the shared corner copy
CONFIGS := $(sort $(filter-out %.limits.toml %_corners.toml,$(wildcard signoff/*.toml)))
# the klayout Python module
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all venv startup pytest layout layout-plot signoff test clean

all: startup

# Python environment for the measurements
$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -r requirements.txt
	touch $(VPY)

venv: $(VPY)

# whole pump from enable at tt, with its figures and a plot
startup: $(VPY)
	signoff sim $(CONFIG) startup --corner tt
	$(VPY) -m measure.plot build/signoff/korlin_boost.sim.startup/spec/startup/tt/startup.txt doc/startup_tt.png

# core leaves drawn from klayout.db, GDS under build/gds
layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds

# picture of the drawn leaves
layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds doc/layout_core.png

pytest: $(VPY)
	$(VPY) -m pytest -v tests

signoff: $(VPY) layout
	signoff run $(CONFIG)

# measurements' own tests, the open items, then every configuration's sign-off
test: $(VPY) layout
	$(VPY) -m pytest -v tests
	@echo "== signoff/pending"; cat signoff/pending
	@failed=""; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

clean:
	rm -rf build/signoff
