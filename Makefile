PYTHON ?= python3
CONFIG = signoff/ricta.toml

.PHONY: check test signoff pending sdm loop corners

# project tests, the pending list, then the whole sign-off
check: test pending signoff

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending (open rows, cells and faults)"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

# the modulator at typical on transistors
sdm:
	signoff sim $(CONFIG) sdm --corner tt

# difference equations, peaks, SQNR and the DAC mismatch sweep
loop:
	$(PYTHON) model/loop.py

# one bench at every corner, e.g. make corners BENCH=ota1_loop
corners:
	for corner in tt slow_hot slow_cold fast_cold; do signoff sim $(CONFIG) $(BENCH) --corner $$corner; done
