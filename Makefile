# korlin-boost
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/korlin_boost.toml

.PHONY: all venv startup pytest signoff test clean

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

pytest: $(VPY)
	$(VPY) -m pytest -v tests

signoff: $(VPY)
	signoff run $(CONFIG)

# measurements' own tests, then the whole sign-off, then the open items
test: $(VPY)
	$(VPY) -m pytest -v tests
	@echo "== signoff/pending"; cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build/signoff
