# AGAS build and checks
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/agas.toml
# every configuration in signoff/, the drawn core first because it takes seconds
CONFIGS := signoff/core.toml $(CONFIG)
CHANNEL_BENCHES := function sfdr rejection noise wakeup powerdown
BLOCK_BENCHES := kick follower_dc sar tap_gain core_dc bootstrap phases
SEQUENCER := build/sequencer/agas_sequencer.spice
KIT_CELLS := build/kit_cells/sky130_fd_sc_hd_extracted.spice

CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ss_cold_high_vdd ff_hot_low_vdd ss_hot_low_rc ff_cold_high_rc
# longest first, so that the two slots stay busy
CROSSING_BENCHES := function wakeup phases core_dc sar tap_gain bootstrap kick follower_dc

.PHONY: all sequencer layout tables test pytest signoff blocks crossings sfdr-mismatch records datasheet rc-record

all: sequencer layout
	@for bench in $(CHANNEL_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

sequencer: $(SEQUENCER) $(KIT_CELLS)

$(SEQUENCER): rtl/agas_sequencer.sv scripts/map_sequencer.py
	$(PYTHON) scripts/map_sequencer.py

# the sequencer's kit cells extracted from the kit's layouts, with junction areas
$(KIT_CELLS): $(SEQUENCER) scripts/kit_cells.py scripts/map_sequencer.py
	$(PYTHON) scripts/kit_cells.py

layout: build/layout/agas_core.gds

build/layout/agas_core.gds: layout/agas_core.py layout/primitives.py
	$(PYTHON) layout/agas_core.py

tables:
	$(PYTHON) scripts/sizing.py

# block benches of the design review, at the corners it names
blocks: sequencer layout
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_cold; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done

# sfdr under four mismatch samples at tt, a record outside CI (about 35 minutes on two cores)
sfdr-mismatch: sequencer layout
	signoff sim records/sfdr_mismatch.toml sfdr --corner tt -j 2 --out build/records/sfdr_mismatch

# sfdr and core_dc on the core extracted with wire resistance and with capacitance only, two runs at a
# time, a record outside CI (about 75 minutes); the figures go to records/rc_extraction.csv
RC_RECORD := build/records/rc_extraction
rc-record: sequencer layout
	@set -o pipefail; rm -rf $(RC_RECORD); mkdir -p $(RC_RECORD); status=0; \
	signoff sim records/rc_extraction.toml sfdr --corner ss_hot,ff_hot -j 2 --out $(RC_RECORD)/rc_sfdr || status=1; \
	signoff sim records/rc_extraction.toml core_dc --corner ss_cold --out $(RC_RECORD)/rc_core_dc & rc_core_dc=$$!; \
	signoff sim $(CONFIG) sfdr --corner ss_hot --out $(RC_RECORD)/c_sfdr_ss_hot || status=1; \
	wait $$rc_core_dc || status=1; \
	signoff sim $(CONFIG) sfdr --corner ff_hot --out $(RC_RECORD)/c_sfdr_ff_hot & c_sfdr=$$!; \
	signoff sim $(CONFIG) core_dc --corner ss_cold --out $(RC_RECORD)/c_core_dc || status=1; \
	wait $$c_sfdr || status=1; \
	{ echo "# written by make rc-record from the drawing of $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- layout cells || echo ' with local changes')"; \
	  echo "configuration,row,where,value,unit,netlist"; \
	  for run in rc_sfdr rc_core_dc c_sfdr_ss_hot c_sfdr_ff_hot c_core_dc; do \
	    case $$run in rc_*) config=records/rc_extraction.toml;; *) config=$(CONFIG);; esac; \
	    tail -n +2 $(RC_RECORD)/$$run/spec/values.csv | sed "s|^|$$config,|" || status=1; \
	  done; } > records/rc_extraction.csv; \
	cat records/rc_extraction.csv; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, two runs at a time
crossings: sequencer layout
	signoff validate $(CROSSINGS)
	@rm -rf build/crossings; mkdir -p build/crossings
	@$(MAKE) --no-print-directory -k -j2 $(addprefix crossing-,$(CROSSING_BENCHES)); status=$$?; \
	grep -H "^row \|; see " build/crossings/*.txt; exit $$status

# A bench's runs share one folder that each run empties, so a bench's corners run in turn and each is copied out.
crossing-%:
	@mkdir -p build/crossings; status=0; for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $* --corner $$corner > build/crossings/$*.$$corner.txt 2>&1 || status=1; \
	    rm -rf build/crossings/$*.$$corner; \
	    cp -r build/signoff/crossings.sim.$*/spec/$*/$$corner build/crossings/$*.$$corner || status=1; \
	done; exit $$status

# the model's rejection curve and 4096-output spectrum with the tt block-run parameters, outside CI
records: sequencer layout
	signoff sim $(CONFIG) model_params --corner tt
	$(PYTHON) model/records.py build/signoff/agas.sim.model_params/spec/model_params/tt/model_parameters.txt

# results tables and transistor plots of the datasheet from the build of a signoff run
BUILD ?= build/signoff
LABEL ?= the signoff run in $(BUILD)
export LABEL

datasheet: sequencer layout
	$(PYTHON) scripts/results_tables.py "$$LABEL" --build $(BUILD)
	$(PYTHON) scripts/datasheet_plots.py "$$LABEL" --build $(BUILD) --out doc/plots
	klayout -zz -rd png=doc/plots/core_layout.png -r scripts/plot_core_layout.py
	$(PYTHON) scripts/area_estimate.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: sequencer layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; signoff run $$config || status=$$?; \
	done; \
	for config in $(CONFIGS); do \
	    echo "== ngspice cost of $$config"; $(PYTHON) scripts/ci_cost.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest signoff
