# whippet-rx

CONFIG := signoff/whippet_rx.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
JOBS ?= 3

.PHONY: model-compression lna-enable model chain divider startup lna_ac cmfb_step chain-probes chain-mismatch sensitivity crossings pytest test layout layout-png datasheet datasheet-tables

# Main job: the whole chain at the typical corner
chain:
	signoff sim $(CONFIG) chain --corner tt

divider startup lna_ac cmfb_step:
	signoff sim $(CONFIG) $@ --corner tt

# Recorded runs outside CI
# Inner probes of rx_core (buffer current, least RF drain voltage), on the schematic
chain-probes:
	signoff sim $(CONFIG) chain --corner tt,ss_cold --schematic --samples 0 --at probes=1 -j $(JOBS)

# 32 fixed-seed draws, recorded in doc/records/chain_mismatch_tt.txt
chain-mismatch:
	signoff sim $(CONFIG) chain --corner tt --samples 32 -j $(JOBS)

# Transistor chain at two large inputs near the model's compression point, at tt
# -24 and -21 dBm available, against the model sweep of a whole run
MODEL_RUN ?= build/signoff/whippet_rx/spec
COMPRESSION_SIM = signoff sim $(CONFIG) chain --corner tt --samples 0 --at rf_amp=0.0399052,0.0563677 --out build/model_compression -j 2
model-compression:
	-$(COMPRESSION_SIM)
	(echo "# make model-compression, extracted core, $$(date -u +%Y-%m-%d)"; echo "# $(COMPRESSION_SIM)"; \
	 echo "# then $(PYTHON) doc/compression_record.py build/model_compression/spec $(MODEL_RUN)/model/tt/sweep.dat"; \
	 $(PYTHON) doc/compression_record.py build/model_compression/spec $(MODEL_RUN)/model/tt/sweep.dat) \
	 > doc/records/model_compression.txt

# Time from en until the LNA gain has settled, on the schematic
ENABLE_SIM = signoff sim doc/records/enable.toml lna_enable --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic --out build/lna_enable -j $(JOBS)
lna-enable:
	(echo "# make lna-enable, schematic, $$(date -u +%Y-%m-%d)"; echo "# $(ENABLE_SIM)"; \
	 $(ENABLE_SIM); true) 2>&1 | tee doc/records/lna_enable.txt

# Drawn core: the GDS, and the picture for the datasheet
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/rx_core.py

layout-png: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/render_png.py

# Least LO drive that divides, over the stretch range at every corner
# The sweep has failing runs by design, so make goes on to the table.
SENSITIVITY_CORES ?= 3
SENSITIVITY_SWEEP = signoff sim $(CONFIG) divider --corner tt,ss_hot,ss_cold,ff_cold,ff_hot \
	--at f_lo=3.6e9,4.2e9,4.8e9,5.4e9,6.0e9 --at lo_amp=0.05,0.07,0.1,0.14,0.2 \
	--schematic --out build/sensitivity -j $(SENSITIVITY_CORES)
sensitivity:
	-$(SENSITIVITY_SWEEP)
	(echo "# make sensitivity: $(SENSITIVITY_SWEEP)"; \
	 echo "# schematic, then $(PYTHON) doc/sensitivity.py build/sensitivity/spec"; \
	 $(PYTHON) doc/sensitivity.py build/sensitivity/spec) > doc/records/sensitivity.txt

# Each block's shortest bench at the crossings of the specification's ranges, on the schematic
# The crossing corners live in doc/records/crossings.toml. Misses are part of the record, so make goes on.
CROSSINGS := ss_cold_high,ff_hot_low,sf_cold_low,sf_hot_low,sf_cold_high,sf_hot_high,fs_cold_low,fs_hot_low,fs_cold_high,fs_hot_high,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs
CROSSINGS_SIM = signoff sim doc/records/crossings.toml --corner $(CROSSINGS) --schematic --samples 0 -j $(JOBS)
crossings:
	mkdir -p build/crossings
	(echo "# make crossings, schematic, $$(date -u +%Y-%m-%d)"; \
	 echo "# $(CROSSINGS_SIM) --out build/crossings/BENCH BENCH [--at ...], for each line below"; \
	 echo "## lna_ac"; $(CROSSINGS_SIM) --out build/crossings/lna_ac lna_ac; \
	 echo "## divider --at f_lo=4.8e9,4.96e9"; $(CROSSINGS_SIM) --out build/crossings/divider divider --at f_lo=4.8e9,4.96e9; \
	 echo "## cmfb_step"; $(CROSSINGS_SIM) --out build/crossings/cmfb_step cmfb_step; \
	 echo "## chain"; $(CROSSINGS_SIM) --out build/crossings/chain chain; \
	 echo "## startup --at state=0,7"; $(CROSSINGS_SIM) --out build/crossings/startup startup --at state=0,7; \
	 true) 2>&1 | tee doc/records/crossings.txt

# Real-number model under Icarus
model:
	mkdir -p build/model
	iverilog -g2012 -o build/model/whippet_rx.vvp model/whippet_rx.sv model/whippet_rx_tb.sv

# Datasheet plots and tables from the last whole run
# Plots need matplotlib from doc/requirements.txt. A plot whose run is missing fails the target.
SPEC ?= build/signoff/whippet_rx/spec
RUN ?=
datasheet:
	$(PYTHON) doc/plots.py $(SPEC)

datasheet-tables:
	$(PYTHON) doc/datasheet_tables.py $(SPEC) $(if $(RUN),--run '$(RUN)') --update doc/datasheet.md

pytest:
	$(PYTHON) -m pytest -q tests

# What CI runs
# Both configurations run even when the first fails, and either failing fails the test
test: pytest layout
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/rx_core.toml || status=1; \
	exit $$status
