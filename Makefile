# Outquad
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/outquad.toml
CROSSINGS = signoff/crossings/crossings.toml
BLOCKS = rx pd div8 spine rflop
CROSSING_CORNERS = ss_cold,ff_lowv_hot,ss_passive_low,ff_passive_high
JOBS ?= 2
LOCK_OUT = build/lock
# One pool of ngspice slots for this tree and every copy that signoff's faults check plants
export OUTQUAD_NGSPICE_SLOT_DIR ?= $(CURDIR)/build/ngspice-slots
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: setup test pytest signoff lock cell resolving power lanes jitter logic blocks crossings startup-sweep clean

# Install the Python packages
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Run every test, then the whole sign-off
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# signoff's -j counts the bench processes it runs at once, which mostly wait for an ngspice slot;
# the slot pool above holds the ngspice runs to one a core. The faults check gives each of its
# three planted copies -j // 3 of them: at 9, three each, so each copy runs its three corners at
# once, where at 8 it ran two and then the third.
SIGNOFF_JOBS ?= 9

signoff:
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Close the loop on transistors at the typical corner, showing the bench's log as it grows
lock: setup
	rm -rf $(LOCK_OUT) $(LOCK_OUT).log
	mkdir -p $(dir $(LOCK_OUT))
	@echo "$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(LOCK_OUT)"
	@$(PYTHON) benches/follow_logs.py $(LOCK_OUT) $$$$ & follower=$$!; \
	status=0; $(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(LOCK_OUT) > $(LOCK_OUT).log 2>&1 || status=$$?; \
	kill $$follower 2>/dev/null || true; wait $$follower || true; \
	cat $(LOCK_OUT).log; exit $$status

cell: setup
	$(SIGNOFF) sim $(CONFIG) cell --corner tt

resolving: setup
	$(SIGNOFF) sim $(CONFIG) resolving --corner tt

power: setup
	$(SIGNOFF) sim $(CONFIG) power --corner tt

lanes: setup
	$(SIGNOFF) sim $(CONFIG) lanes --corner tt

jitter: setup
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt

# Run the RTL against the edge model at every corner's tables, with the reset test
logic: setup
	$(PYTHON) tb/run_logic.py

# Check the receiver, detector, divider, spine and retime flop on their own, at every signed-off corner
blocks: setup
	mkdir -p build
	$(SIGNOFF) sim $(CROSSINGS) $(BLOCKS) --corner tt,ss,ff -j $(JOBS) --out build/blocks | tee build/blocks.log
	$(SIGNOFF) sim $(CROSSINGS) rflop_hold --corner ff -j 1 --out build/blocks_hold | tee build/blocks_hold.log

# Run every block check and the cell and resolving benches at the crossing corners, outside CI
crossings: setup
	mkdir -p build
	$(SIGNOFF) sim $(CROSSINGS) $(BLOCKS) cell resolving --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings | tee build/crossings.log
	$(SIGNOFF) sim $(CROSSINGS) rflop_hold --corner ff_lowv_hot,ff_passive_high -j $(JOBS) --out build/crossings_hold | tee build/crossings_hold.log

# Run the start-up load bench outside CI at the codes, corners and power-ups of tests/cases/startup_sweep.csv
startup-sweep: setup
	mkdir -p build
	$(PYTHON) benches/startup_sweep.py | tee build/startup_sweep.md

clean:
	rm -rf build
