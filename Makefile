# whippet-rx

CONFIG := signoff/whippet_rx.toml
PYTHON ?= python3
JOBS ?= 3

.PHONY: chain divider startup lna_ac cmfb_step chain-ss-cold chain-mismatch pytest test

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

pytest:
	$(PYTHON) -m pytest -q tests

# What CI runs
test: pytest
	signoff run $(CONFIG)
