# korlin-boost
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/korlin_boost.toml
# every configuration, but the locked limits and the shared corner copy
CONFIGS := $(sort $(filter-out %.limits.toml %_corners.toml,$(wildcard signoff/*.toml)))
# the klayout Python module
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
# built inputs of the benches: the drawn core and the routed sequencer
GDS := $(foreach cell,sense_resistor reference_mirror comparator comparator_bias,build/gds/$(cell).gds)
SEQUENCER := build/sequencer/korlin_sequencer.spice build/sequencer/korlin_sequencer_cosim.spice
SEQUENCER_SOURCES := rtl/korlin_sequencer.sv $(wildcard flow/sequencer/*) $(wildcard sequencer/*.py)

.PHONY: all venv startup startup-plot pytest layout layout-plot sequencer signoff test reenable-gaps crossings open-mismatch curves model-loads model-bursts well-junction clean

all: startup

# Python environment for the measurements
$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -r requirements.txt
	touch $(VPY)

venv: $(VPY)

# whole pump from enable at tt, with its figures and a plot under build/
startup: $(VPY) $(GDS) $(SEQUENCER)
	signoff sim $(CONFIG) startup --corner tt
	$(VPY) -m measure.plot build/signoff/korlin_boost.sim.startup/spec/startup/tt/startup.txt build/startup_tt.png

# the committed plot, from the same run
startup-plot: startup
	cp build/startup_tt.png doc/startup_tt.png

# core leaves drawn from klayout.db, GDS under build/gds
$(GDS) &: layout/core.py
	$(LAYOUT_PYTHON) layout/core.py build/gds

layout: $(GDS)

# picture of the drawn leaves
layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds doc/layout_core.png

# sequencer through the OpenROAD flow, routed netlist as kit cells
$(SEQUENCER) &: $(SEQUENCER_SOURCES)
	flow/sequencer/run.sh build/sequencer

sequencer: $(SEQUENCER)

pytest: $(VPY)
	$(VPY) -m pytest -v tests

signoff: $(VPY) $(GDS) $(SEQUENCER)
	signoff run $(CONFIG)

# measurements' own tests and every configuration's sign-off, side by side,
# each log printed whole once its run has ended, then the open items
test: $(VPY) $(GDS) $(SEQUENCER)
	@mkdir -p build/logs; \
	$(VPY) -m pytest -v tests > build/logs/pytest.log 2>&1 & tests=$$!; \
	runs=""; for config in $(CONFIGS); do \
	  log=build/logs/signoff_$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$config:$$log"; \
	done; \
	failed=""; wait $$tests || failed=" tests"; echo "== pytest"; cat build/logs/pytest.log; \
	for run in $$runs; do \
	  pid=$${run%%:*}; rest=$${run#*:}; config=$${rest%%:*}; log=$${rest#*:}; \
	  wait $$pid || failed="$$failed $$config"; \
	  echo "== signoff run $$config"; cat $$log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# sweeps outside CI, each writing its page in doc/
# Narrow them while working, e.g. make crossings BENCHES=trip_point CROSSINGS=ss_hot
GAPS ?= 0.1u,0.3u,1u,3u,10u
BENCHES ?= startup,regulation,comparator_delay,clamp_loop,clamp_range,bias_startup,trip_point,clamp_threshold,clamp_stability,trip_loop,shutdown
CROSSINGS ?= ss_hot,ff_cold,ff_low_hot,ss_cold_low_rc,ff_hot_high_rc,sf_hot,fs_cold
JOBS ?= 4

# start-up bench at tt for each re-enable gap
reenable-gaps: $(VPY)
	$(VPY) -m measure.reenable_gaps --gaps $(GAPS) --jobs $(JOBS)

# each block's shortest bench at the crossings beyond the locked corners
crossings: $(VPY)
	$(VPY) -m measure.crossings --benches $(BENCHES) --crossings $(CROSSINGS) --jobs $(JOBS)

# open-sense peak over 40 mismatch samples at fs_hot, where the output
# clamp's threshold is lowest; measure/open_mismatch.py reads each sample's
# run.log under build/records/open_mismatch/spec/sense_open/ and writes
# doc/open_mismatch.md; it reads build/gds and build/sequencer, so make
# layout and make sequencer come first
open-mismatch: $(VPY)
	signoff sim --out build/records/open_mismatch -j $(JOBS) $(CONFIG) sense_open --corner fs_hot --samples 40
	$(VPY) -m measure.open_mismatch --folder build/records/open_mismatch --corner fs_hot --samples 40

# datasheet curves from signoff sim sweeps and the last signoff run, into doc/
curves: $(VPY)
	$(VPY) -m measure.curves --jobs $(JOBS)

# model records outside CI, each fitted at tt and writing its page in doc/
# Narrow them while working, e.g. make model-loads LOADS=5,50 or make model-bursts BURSTS=10
LOADS ?= 5,10,20,30,40,50
BURSTS ?= 100

# model start-up for each load capacitance (pF)
model-loads: $(VPY)
	$(VPY) -m measure.model_records loads --loads $(LOADS)

# model through a train of conversion bursts
model-bursts: $(VPY)
	$(VPY) -m measure.model_records bursts --bursts $(BURSTS)

# switch p-well junctions at start-up in plain ngspice, outside CI, one run
# for each kit section with its p-well sheet resistance (ohm/sq), figures
# under build/well_junction
WELL_CORNERS ?= tt:3816 ff:2800 fs:4850

well-junction:
	@mkdir -p build/well_junction
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/well_junction/.spiceinit
	@rm -f build/well_junction/figures.txt
	@for corner in $(WELL_CORNERS); do \
	  process=$${corner%%:*}; sheet=$${corner#*:}; run=build/well_junction/$$process; \
	  echo "== well_junction at $$process, p-well $$sheet ohm/sq"; \
	  sed -e "s/sky130.lib.spice tt$$/sky130.lib.spice $$process/" -e "s/^.param sheet=.*/.param sheet=$$sheet/" \
	    benches/well_junction.sp > $$run.sp; \
	  SPICE_USERINIT_DIR=build/well_junction ngspice -b $$run.sp > $$run.log 2>&1 || { cat $$run.log; exit 1; }; \
	  test "$$(grep -cE '^(dc|start-up) ' $$run.log)" -eq 24 || { echo "well_junction: $$run.log is short of figures"; exit 1; }; \
	  grep -E '^(dc|start-up) ' $$run.log | sed "s/^/$$process /" | tee -a build/well_junction/figures.txt; \
	done

clean:
	rm -rf build/signoff
