# JELPA make targets

SHELL := /bin/bash
SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/jelpa.sim
CORNERS := tt slow_hot slow_cold fast_hot fast_cold
CROSSED := slow_cold_high fast_hot_low hbt_slow_passives_fast hbt_fast_passives_slow
JOBS ?= $(shell nproc)

# The posts that signoff starts as python3 must find the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup sweep test sweep-full cw-tt sweep-cw swing swing-held stability-sweep crossed mag plots clean

# Python packages of the measurement code, in the project's virtual environment
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Main job: the power sweep at tt, printed as a table
# signoff sim exits non-zero when a row is missed, which still leaves a table
# to print. Each run empties its folder first, so a failed run leaves no table
# and the table step fails.
sweep: setup
	-$(SIGNOFF) sim signoff/jelpa.toml psweep --corner tt
	$(PYTHON) -m measure.table $(SIM).psweep/spec/psweep/tt/levels.csv

# The check that CI runs
# Each run's verdict is printed again after the pending list, so that the
# output ends with it; a run that failed fails the target there.
test: setup
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$name.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	echo "== verdicts"; \
	for config in $(CONFIGS); do \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Power sweep at all five corners
sweep-full: setup
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/jelpa.toml psweep --corner $$corner; \
	  $(PYTHON) -m measure.table $(SIM).psweep/spec/psweep/$$corner/levels.csv || exit 1; \
	done

# Held bench at tt, outside sign-off, printed as a table of the held levels
# As in sweep, a missed row still leaves a table; a failed run leaves none.
cw-tt: setup
	-$(SIGNOFF) sim signoff/jelpa.toml cw --corner tt
	$(PYTHON) -m measure.table $(SIM).cw/spec/cw/tt/held/levels.csv

# Every staircase level held at slow_hot (about 40 minutes)
sweep-cw: setup
	-$(SIGNOFF) sim sweeps/sweeps.toml cw_full --corner slow_hot
	$(PYTHON) -m measure.table build/signoff/sweeps.sim.cw_full/spec/cw_full/slow_hot/held/levels.csv

# Stack swing split at each process corner crossed with both ends of the
# output-stage supply, the driver supply and temperature: 24 staircases, each
# process corner in its own folder, so that all are kept
swing: setup
	@status=0; \
	for corner in slow typical fast; do \
	  echo "== psweep at $$corner"; \
	  $(SIGNOFF) sim sweeps/swing.toml psweep --corner $$corner --at temp=-20,85 --at vdd=2.4,2.6 \
	    --at vdrv=1.45,1.55 -j $(JOBS) --out build/signoff/swing-$$corner || status=1; \
	done; \
	exit $$status

# The held bench at the slow process and -20 C, at both ends of the
# output-stage supply
swing-held: setup
	$(SIGNOFF) sim sweeps/swing.toml cw --corner slow --at temp=-20 --at vdd=2.4,2.6 --at vdrv=1.45 -j 2 \
	  --out build/signoff/swing-held

# sparam with the lead inductances at zero, the estimate and twice it
# A missed K row still prints its figures; a run that printed no k_min failed.
stability-sweep: setup
	@for run in "sweeps/sweeps.toml sparam_no_leads" "signoff/jelpa.toml sparam" "signoff/jelpa.toml sparam_leads"; do \
	  echo "== $$run"; \
	  $(SIGNOFF) sim $$run --corner tt | tee build/stability.log; \
	  grep -q "k_min=" build/stability.log || { echo "$$run printed no k_min"; exit 1; }; \
	done

# Shortest benches at the crossed corners, outside sign-off
crossed: setup
	@for corner in $(CROSSED); do \
	  for bench in quiescent tone sparam; do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim sweeps/crossed.toml $$bench --corner $$corner | tee build/crossed.log; \
	    grep -q "$$bench $$corner:" build/crossed.log || { echo "$$bench printed nothing at $$corner"; exit 1; }; \
	  done; \
	done

# One-stage MAG and U of a driver stage and the stack
mag: setup
	$(SIGNOFF) sim sweeps/sweeps.toml mag --corner tt
	$(SIGNOFF) sim sweeps/sweeps.toml mag --corner slow_hot

clean:
	rm -rf build

# Plot of the tt sweep for the README (doc/psweep_tt.png is committed)
plots: sweep
	$(PYTHON) -m measure.plot $(SIM).psweep/spec/psweep/tt/levels.csv doc/psweep_tt.png \
	  "JELPA power sweep at tt, schematic (make sweep)"
