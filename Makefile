# whippet-rx

CONFIG := signoff/whippet_rx.toml
PYTHON ?= python3
JOBS ?= 3

.PHONY: chain divider startup lna_ac cmfb_step chain-ss-cold chain-mismatch pytest test layout layout-png

# Main job: the whole chain at the typical corner
chain:
	signoff sim $(CONFIG) chain --corner tt

divider startup lna_ac cmfb_step:
	signoff sim $(CONFIG) $@ --corner tt

# Recorded runs outside CI
chain-ss-cold:
	signoff sim $(CONFIG) chain --corner ss_cold

# 32 fixed-seed draws, recorded in doc/records/chain_mismatch_tt.txt
chain-mismatch:
	signoff sim $(CONFIG) chain --corner tt --samples 32 -j $(JOBS)

# Drawn core: the GDS, and the picture for the datasheet
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/rx_core.py

layout-png: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/render_png.py

pytest:
	$(PYTHON) -m pytest -q tests

# What CI runs
test: pytest layout
	signoff run $(CONFIG)
	signoff run signoff/rx_core.toml
