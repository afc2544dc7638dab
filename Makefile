# whippet-rx

CONFIG := signoff/whippet_rx.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
JOBS ?= 3

.PHONY: extraction model-compression lna-enable model chain divider startup lna_ac cmfb_step chain-probes chain-mismatch sensitivity crossings crossings-low-gain swing-budget linearity phase-attribution phase-sensitivity pytest test layout latchup layout-png datasheet datasheet-tables

# Python environment
VENV := build/venv
# The base interpreter is found without the environment on PATH, since a stale environment
# must never be rebuilt by its own interpreter.
BASE_PYTHON := $(shell PATH='$(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))'; command -v python3)
VENV_READY := $(VENV)/.requirements
DOC_READY := $(VENV)/.doc-requirements

# Every recipe, and the benches' post scripts under signoff, use the environment first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV_READY): requirements.txt
	@echo "make: building $(VENV) from requirements.txt"
	case "$(BASE_PYTHON)" in "" | $(CURDIR)/$(VENV)/*) echo "make: no python3 outside $(VENV)"; exit 1;; esac
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

$(DOC_READY): doc/requirements.txt $(VENV_READY)
	@echo "make: adding doc/requirements.txt to $(VENV)"
	$(VENV)/bin/pip install --no-cache-dir --quiet -r doc/requirements.txt
	touch $@

# Main job: the whole chain at the typical corner, on the freshly drawn core
chain: $(VENV_READY) extraction
	signoff sim $(CONFIG) chain --corner tt

divider startup lna_ac cmfb_step: $(VENV_READY) extraction
	signoff sim $(CONFIG) $@ --corner tt

# Recorded runs outside CI
# Inner probes of rx_core (buffer current, least RF drain voltage), on the schematic
chain-probes: $(VENV_READY)
	signoff sim $(CONFIG) chain --corner tt,ss_cold --schematic --samples 0 --at probes=1 --out build/chain_probes -j $(JOBS)

# 32 fixed-seed draws at each of the five corners, on the extracted core
# Failed draws are part of the record, so make goes on to the table, and fails after it if a draw is missing.
MISMATCH_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
MISMATCH_DRAWS := 32
MISMATCH_SIM = signoff sim $(CONFIG) chain --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_DRAWS) \
	--out build/chain_mismatch -j $(JOBS)
MISMATCH_RECORD = $(PYTHON) doc/mismatch_record.py build/chain_mismatch/spec --corners $(MISMATCH_CORNERS) \
	--draws $(MISMATCH_DRAWS)
chain-mismatch: $(VENV_READY) extraction
	rm -f build/chain_mismatch.status
	(echo "# make chain-mismatch, extracted core (LNA and bias on schematic), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits layout benches || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d)"; \
	 echo "# Each line starting ## is the command that printed the lines below it."; \
	 echo "## $(MISMATCH_SIM)"; $(MISMATCH_SIM) || echo "make: signoff sim exited $$?"; \
	 echo "## $(MISMATCH_RECORD)"; $(MISMATCH_RECORD); echo $$? > build/chain_mismatch.status; \
	 echo "## times: CPU time, user then system, of make's shell and then of every run it started"; \
	 times) 2>&1 | tee doc/records/chain_mismatch.txt
	[ "$$(cat build/chain_mismatch.status 2>/dev/null)" = 0 ] || { echo "make: the mismatch record is not whole"; exit 1; }

# I/Q phase sensitivity to each device's threshold and length, on the schematic at ff_cold and tt
SENSITIVITY_CORNERS := ff_cold tt
phase-sensitivity: $(VENV_READY)
	mkdir -p build/phase_sensitivity
	rm -f build/phase_sensitivity/status
	(echo "# make phase-sensitivity, schematic, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d)"; \
	 for corner in $(SENSITIVITY_CORNERS); do \
	   echo "## $(PYTHON) doc/phase_sensitivity.py --corner $$corner --out build/phase_sensitivity -j $(JOBS)"; \
	   $(PYTHON) doc/phase_sensitivity.py --corner $$corner --out build/phase_sensitivity -j $(JOBS) \
	     || echo $$corner >> build/phase_sensitivity/status; \
	 done; \
	 echo "## times: CPU time, user then system, of make's shell and then of every run it started"; \
	 times) 2>&1 | tee doc/records/phase_sensitivity.txt
	[ ! -s build/phase_sensitivity/status ] || { echo "make: the sensitivity record is not whole"; exit 1; }

# Transistor chain at two large inputs near the model's compression point, at tt
# -24 and -21 dBm available, against the model sweep of a whole run
MODEL_RUN ?= build/signoff/whippet_rx/spec
COMPRESSION_SIM = signoff sim $(CONFIG) chain --corner tt --samples 0 --at rf_amp=0.0399052,0.0563677 --out build/model_compression -j 2
model-compression: $(VENV_READY) extraction
	-$(COMPRESSION_SIM)
	(echo "# make model-compression, extracted core, $$(date -u +%Y-%m-%d)"; echo "# $(COMPRESSION_SIM)"; \
	 echo "# then $(PYTHON) doc/compression_record.py build/model_compression/spec $(MODEL_RUN)/model/tt/sweep.dat"; \
	 $(PYTHON) doc/compression_record.py build/model_compression/spec $(MODEL_RUN)/model/tt/sweep.dat) \
	 > doc/records/model_compression.txt

# Time from en until the LNA gain has settled, on the schematic
ENABLE_SIM = signoff sim doc/records/enable.toml lna_enable --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic --out build/lna_enable -j $(JOBS)
lna-enable: $(VENV_READY)
	(echo "# make lna-enable, schematic, $$(date -u +%Y-%m-%d)"; echo "# $(ENABLE_SIM)"; \
	 $(ENABLE_SIM); true) 2>&1 | tee doc/records/lna_enable.txt

# Drawn core: the GDS, and the picture for the datasheet
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so two builds at once (the planted faults' copies) delete each other's files. Each
# KLayout run gets a temporary folder of its own.
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_ENV) klayout -zz -r

layout:
	$(KLAYOUT_RUN) layout/rx_core.py; status=$$?; rm -rf $$tmp; exit $$status

# Magic's extraction of the drawn core, with the fingers of each schematic instance merged
# Both configurations simulate build/merged/rx_core.spice, so every drawing is extracted and
# merged again before a run, the planted layout faults' copies included.
RX_CORE_SCHEMATIC := circuits/rx_core.sp circuits/divider.sp circuits/latch.sp circuits/lo_buffer.sp \
	circuits/mixer.sp circuits/cmfb_amp.sp
extraction: $(VENV_READY) layout
	signoff extract layout/extract.toml rx_core
	$(PYTHON) -m whippet_rx.extraction build/extracted/rx_core.spice --drawing build/gds/rx_core.gds \
	  --schematic $(RX_CORE_SCHEMATIC) --out build/merged/rx_core.spice

# Every part of N+ Activ outside NWell within 20 um of a substrate tie, the kit's rule LU.b.
# The kit's deck, which signoff's DRC runs, flags only shapes that no grown tie touches.
latchup: layout
	klayout -zz -rd gds=build/gds/rx_core.gds -r layout/latchup.py

layout-png: layout
	$(KLAYOUT_RUN) layout/render_png.py; status=$$?; rm -rf $$tmp; exit $$status

# Least LO drive that divides, over the stretch range at every corner
# The sweep has failing runs by design, so make goes on to the table.
SENSITIVITY_CORES ?= 3
SENSITIVITY_SWEEP = signoff sim $(CONFIG) divider --corner tt,ss_hot,ss_cold,ff_cold,ff_hot \
	--at f_lo=3.6e9,4.2e9,4.8e9,5.4e9,6.0e9 --at lo_amp=0.05,0.07,0.1,0.14,0.2 \
	--samples 0 --out build/sensitivity -j $(SENSITIVITY_CORES)
sensitivity: $(VENV_READY) extraction
	-$(SENSITIVITY_SWEEP)
	(echo "# make sensitivity: $(SENSITIVITY_SWEEP)"; \
	 echo "# extracted core, then $(PYTHON) doc/sensitivity.py build/sensitivity/spec"; \
	 $(PYTHON) doc/sensitivity.py build/sensitivity/spec) > doc/records/sensitivity.txt

# Each block's shortest bench at the crossings of the specification's ranges, on the extracted core
# The crossing corners live in doc/records/crossings.toml. Misses are part of the record, so make goes on.
CROSSINGS := ss_cold_high,ff_hot_low,sf_cold_low,sf_hot_low,sf_cold_high,sf_hot_high,fs_cold_low,fs_hot_low,fs_cold_high,fs_hot_high,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs
CROSSINGS_SIM = signoff sim doc/records/crossings.toml --corner $(CROSSINGS) --samples 0 -j $(JOBS)
crossings: $(VENV_READY) extraction
	mkdir -p build/crossings
	(echo "# make crossings, extracted core (LNA and bias on schematic), $$(date -u +%Y-%m-%d)"; \
	 echo "# $(CROSSINGS_SIM) --out build/crossings/BENCH BENCH [--at ...], for each line below"; \
	 echo "## lna_ac"; $(CROSSINGS_SIM) --out build/crossings/lna_ac lna_ac; \
	 echo "## divider --at f_lo=4.8e9,4.96e9"; $(CROSSINGS_SIM) --out build/crossings/divider divider --at f_lo=4.8e9,4.96e9; \
	 echo "## cmfb_step"; $(CROSSINGS_SIM) --out build/crossings/cmfb_step cmfb_step; \
	 echo "## chain"; $(CROSSINGS_SIM) --out build/crossings/chain chain; \
	 echo "## startup --at state=0,7"; $(CROSSINGS_SIM) --out build/crossings/startup startup --at state=0,7; \
	 true) 2>&1 | tee doc/records/crossings.txt

# The low-gain mode at the same crossings, on the extracted core
# The divider bench does not depend on gain_low, so make crossings covers it.
crossings-low-gain: $(VENV_READY) extraction
	mkdir -p build/crossings_low_gain
	(echo "# make crossings-low-gain, extracted core (LNA and bias on schematic), $$(date -u +%Y-%m-%d)"; \
	 echo "# $(CROSSINGS_SIM) --out build/crossings_low_gain/BENCH BENCH --at gain_low=1, for each line below"; \
	 echo "# Every row of a bench is judged on these runs, so the high-gain rows of chain and lna_ac print as missed."; \
	 echo "## lna_ac --at gain_low=1"; $(CROSSINGS_SIM) --out build/crossings_low_gain/lna_ac lna_ac --at gain_low=1; \
	 echo "## chain --at gain_low=1"; $(CROSSINGS_SIM) --out build/crossings_low_gain/chain chain --at gain_low=1; \
	 echo "## gain_mode"; $(CROSSINGS_SIM) --out build/crossings_low_gain/gain_mode gain_mode; \
	 true) 2>&1 | tee doc/records/crossings_low_gain.txt

# Largest wire load on the latch outputs that keeps the swing row's 0.38 V, on the schematic
# Loads that miss the row are part of the record, so make goes on to the table.
SWING_LOADS := 0,5f,10f,15f,20f,25f,30f,40f
SWING_SIM = signoff sim $(CONFIG) divider --corner ss_hot --schematic --samples 0 --at f_lo=4.96e9 \
	--at latch_load=$(SWING_LOADS) --out build/swing_budget -j 2
swing-budget: $(VENV_READY)
	-$(SWING_SIM)
	(echo "# make swing-budget, schematic, $$(date -u +%Y-%m-%d)"; echo "# $(SWING_SIM)"; \
	 echo "# then $(PYTHON) doc/swing_budget.py build/swing_budget/spec --loads $(SWING_LOADS)"; \
	 $(PYTHON) doc/swing_budget.py build/swing_budget/spec --loads $(SWING_LOADS)) > build/swing_budget.txt
	mv build/swing_budget.txt doc/records/swing_budget.txt

# Two-tone IIP3 and IIP2 at tt in both gain modes, on the extracted core as drawn
# Each mode runs its two levels with two tones and with one (the floor), then the fixed-seed draws
# at the upper level. Failed runs are part of the record, so make goes on to the table, and fails
# after it if the table is not whole. Levels are source amplitudes of each tone: -45 and -40 dBm
# available in high gain, -30 and -25 dBm in low gain.
HIGH_GAIN_LOWER := 0.00355656
HIGH_GAIN_UPPER := 0.00632456
LOW_GAIN_LOWER := 0.02
LOW_GAIN_UPPER := 0.0355656
LINEARITY_DRAWS := 8
LINEARITY_SIM = signoff sim doc/records/linearity.toml two_tone --corner tt -j 4 --out build/linearity
HIGH_GAIN_LEVELS = $(LINEARITY_SIM)/high_gain_levels --samples 0 --at gain_low=0 \
	--at rf_amp=$(HIGH_GAIN_LOWER),$(HIGH_GAIN_UPPER) --at tone_two=0,1
HIGH_GAIN_DRAWS = $(LINEARITY_SIM)/high_gain_draws --samples $(LINEARITY_DRAWS) --at gain_low=0 \
	--at rf_amp=$(HIGH_GAIN_UPPER)
LOW_GAIN_LEVELS = $(LINEARITY_SIM)/low_gain_levels --samples 0 --at gain_low=1 \
	--at rf_amp=$(LOW_GAIN_LOWER),$(LOW_GAIN_UPPER) --at tone_two=0,1
LOW_GAIN_DRAWS = $(LINEARITY_SIM)/low_gain_draws --samples $(LINEARITY_DRAWS) --at gain_low=1 \
	--at rf_amp=$(LOW_GAIN_UPPER)
LINEARITY_RECORD = $(PYTHON) doc/linearity_record.py build/linearity \
	--high-gain $(HIGH_GAIN_LOWER),$(HIGH_GAIN_UPPER) --low-gain $(LOW_GAIN_LOWER),$(LOW_GAIN_UPPER) \
	--draws $(LINEARITY_DRAWS)
linearity: $(VENV_READY) extraction
	mkdir -p build/linearity
	rm -f build/linearity/record.status
	(echo "# make linearity, extracted core (LNA and bias on schematic), $$(date -u +%Y-%m-%d)"; \
	 echo "# Each line starting ## is the command that printed the lines below it."; \
	 echo "## $(HIGH_GAIN_LEVELS)"; $(HIGH_GAIN_LEVELS) || echo "make: signoff sim exited $$?"; \
	 echo "## $(HIGH_GAIN_DRAWS)"; $(HIGH_GAIN_DRAWS) || echo "make: signoff sim exited $$?"; \
	 echo "## $(LOW_GAIN_LEVELS)"; $(LOW_GAIN_LEVELS) || echo "make: signoff sim exited $$?"; \
	 echo "## $(LOW_GAIN_DRAWS)"; $(LOW_GAIN_DRAWS) || echo "make: signoff sim exited $$?"; \
	 echo "## $(LINEARITY_RECORD)"; $(LINEARITY_RECORD); echo $$? > build/linearity/record.status; \
	 echo "## times: CPU time, user then system, of make's shell and then of every run it started"; \
	 times) 2>&1 | tee doc/records/linearity.txt
	[ "$$(cat build/linearity/record.status 2>/dev/null)" = 0 ] || { echo "make: the linearity record is not whole"; exit 1; }

# Where the I/Q phase spread and its mean come from: one device group's mismatch off at a time over
# 16 fixed-seed draws on the schematic at ff_cold and tt and on the extracted core at tt, groups
# paired draw by draw over 8 draws at ff_cold, the sizes of before the redraw at tt, the extracted
# core's nominal phase at ff_cold with parts of its wiring removed, and the LO drive raised at ff_cold
# as a probe. 483 runs, about 4.5 CPU hours. The script writes the record, failed runs listed, and
# fails after it if any run gave no value.
PHASE_ATTRIBUTION = $(PYTHON) doc/phase_attribution.py --out build/phase_attribution \
	--record doc/records/phase_attribution.txt -j $(JOBS)
phase-attribution: $(VENV_READY) extraction
	$(PHASE_ATTRIBUTION)

# Real-number model under Icarus
model:
	mkdir -p build/model
	iverilog -g2012 -o build/model/whippet_rx.vvp model/whippet_rx.sv model/whippet_rx_tb.sv

# Datasheet plots and tables from the last whole run
# Plots need matplotlib from doc/requirements.txt. A plot whose run is missing fails the target.
SPEC ?= build/signoff/whippet_rx/spec
RUN ?=
datasheet: $(DOC_READY)
	$(PYTHON) doc/plots.py $(SPEC)

datasheet-tables: $(VENV_READY)
	$(PYTHON) doc/datasheet_tables.py $(SPEC) $(if $(RUN),--run '$(RUN)') --update doc/datasheet.md

pytest: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

# What CI runs
# The two configurations run side by side, the short rx_core one with its lines marked.
# Either failing fails the test.
test: $(VENV_READY) pytest latchup extraction
	status=0; rm -f build/rx_core.status; \
	( signoff run signoff/rx_core.toml; echo $$? > build/rx_core.status ) 2>&1 | sed -u 's/^/rx_core: /' & \
	signoff run $(CONFIG) || status=1; \
	wait; \
	[ "$$(cat build/rx_core.status 2>/dev/null)" = 0 ] || { echo "make: signoff run signoff/rx_core.toml failed"; status=1; }; \
	exit $$status
