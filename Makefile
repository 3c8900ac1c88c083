# AGAS build and checks
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/agas.toml
CHANNEL_BENCHES := function sfdr rejection noise wakeup powerdown
BLOCK_BENCHES := kick follower_dc sar tap_gain core_dc bootstrap phases
SEQUENCER := build/sequencer/agas_sequencer.spice

.PHONY: all sequencer layout tables test pytest signoff blocks

all: sequencer
	@for bench in $(CHANNEL_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

sequencer: $(SEQUENCER)

$(SEQUENCER): rtl/agas_sequencer.sv scripts/map_sequencer.py
	$(PYTHON) scripts/map_sequencer.py

layout: build/layout/agas_core.gds

build/layout/agas_core.gds: layout/agas_core.py layout/primitives.py
	$(PYTHON) layout/agas_core.py

tables:
	$(PYTHON) scripts/sizing.py

# block benches of the design review, at the corners it names
blocks: sequencer
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_cold; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== ngspice cost"; $(PYTHON) scripts/ci_cost.py build/signoff/agas || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest signoff
