PYTHON ?= python3
CONFIG = signoff/ricta.toml

.PHONY: check test signoff pending sdm loop corners layout crossings probe

# project tests, the pending list, then the whole sign-off
check: test pending layout signoff

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending (open rows, cells and faults)"
	@cat signoff/pending

# The drawn integrator's run is printed after the modulator's, and both must pass.
signoff:
	mkdir -p build
	signoff run signoff/int1.toml > build/int1.signoff.log 2>&1 & drawn=$$!; \
	signoff run $(CONFIG); modulator=$$?; \
	wait $$drawn; drawn_status=$$?; \
	echo "== signoff run signoff/int1.toml"; cat build/int1.signoff.log; \
	test $$modulator -eq 0 && test $$drawn_status -eq 0

# the modulator at typical on transistors
sdm:
	signoff sim $(CONFIG) sdm --corner tt

# difference equations, peaks, SQNR and the DAC mismatch sweep
loop:
	$(PYTHON) model/loop.py

# one bench at every corner, e.g. make corners BENCH=ota1_loop
corners:
	for corner in tt slow_hot slow_cold fast_cold; do signoff sim $(CONFIG) $(BENCH) --corner $$corner; done

# the drawn first integrator, and the int1_sc schematic without its wire estimate for LVS
layout:
	mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/int1.py
	sed '/^\* ESTIMATED WIRING/,/^$$/d' circuits/int1_sc.sp > build/layout/int1_sc.sp

# shortest bench of each block at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py --jobs 1

# Newton-iterate probe for ngspice's OSDI devices, e.g.
# PROBE_FROM=11.9e-6 PROBE_VMAX=1.5 LD_PRELOAD=build/osdi_probe.so ngspice -b run.sp
probe:
	mkdir -p build
	$(CC) -Wall -O2 -shared -fPIC -o build/osdi_probe.so tools/osdi_probe.c -ldl
