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
CROSSING_CORNERS := ss_cold_high_vdd ff_hot_low_vdd ff_cold_low_vdd ss_hot_low_rc ff_cold_high_rc
# longest first, so that the two slots stay busy
CROSSING_BENCHES := function wakeup phases core_dc sar tap_gain bootstrap kick follower_dc

.PHONY: all sequencer layout tables test pytest signoff blocks crossings sfdr-mismatch records datasheet rejection-pair ibias-ends clock-duty vcm-range idle-states model-mismatch rc-record

all: sequencer layout
	@for bench in $(CHANNEL_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

sequencer: $(SEQUENCER) $(KIT_CELLS)

# The stock OpenROAD flow routes the sequencer (about 70 s), and the benches simulate its routed netlist.
ROUTED := build/flow/results/sky130hd/agas_sequencer/base/6_final.v

$(ROUTED): rtl/agas_sequencer.sv flow/config.mk flow/agas_sequencer.sdc flow/post_cts.tcl flow/run.py
	$(PYTHON) flow/run.py route

$(SEQUENCER): $(ROUTED) scripts/map_sequencer.py
	$(PYTHON) scripts/map_sequencer.py $(ROUTED)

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

# Records outside CI. Each takes whole-channel runs of 15 to 20 minutes, RECORD_JOBS at a time.
RECORD_JOBS ?= 2

# sfdr under four mismatch samples at ff_hot and ss_cold (about 70 minutes on two cores)
sfdr-mismatch: sequencer layout
	signoff sim records/sfdr_mismatch.toml sfdr_samples -j $(RECORD_JOBS) --out build/records/sfdr_mismatch

# active_current at tt with ibias at the top of its tolerance, and sfdr at ss_cold at the bottom
IBIAS_HIGH := 10.2u
IBIAS_LOW := 9.8u
ibias-ends: sequencer layout
	signoff sim $(CONFIG) sfdr --corner tt --at ibias_current=$(IBIAS_HIGH) --out build/records/ibias_high
	signoff sim $(CONFIG) sfdr --corner ss_cold --at ibias_current=$(IBIAS_LOW) --out build/records/ibias_low

# sfdr and function at ss_hot with clk at 45/55 and 55/45 high/low (flat tops of 2.15 and 2.65 ns)
clock-duty: sequencer layout
	signoff sim $(CONFIG) sfdr function --corner ss_hot --at clk_flat_top=2.15n,2.65n -j $(RECORD_JOBS) --out build/records/clock_duty

# sfdr at ff_hot and ss_cold with vcm and the input common mode 25 mV either side of 0.35 V
vcm-range: sequencer layout
	signoff sim $(CONFIG) sfdr --corner ff_hot,ss_cold --at vcm_level=0.325,0.375 -j $(RECORD_JOBS) --out build/records/vcm_range

# outputs, sar_sample and ready with clk stopped for 200 ns and in power-down, at tt
idle-states: sequencer layout
	signoff sim records/idle_states.toml idle_states --corner tt --out build/records/idle_states

# the model's own rejection under the rejection_mismatch row's eight seeds at tt
model-mismatch: sequencer layout
	signoff sim records/model_mismatch.toml model_params --corner tt --samples 8 -j $(RECORD_JOBS) --out build/records/model_mismatch

# the rejection bench's joint two-tone run against one single-tone run a tone at ff_hot and ss_cold
rejection-pair: sequencer layout
	signoff sim records/rejection_pair.toml rejection rejection_single --corner ff_hot,ss_cold --samples 0 -j $(RECORD_JOBS) --out build/records/rejection_pair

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
