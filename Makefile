# Outquad
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/outquad.toml
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: setup test pytest signoff lock cell power lanes jitter model tables blocks clean

# Install the Python packages
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Run every test, then the whole sign-off
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Close the loop on transistors at the typical corner
lock: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

cell: setup
	$(SIGNOFF) sim $(CONFIG) cell --corner tt

power: setup
	$(SIGNOFF) sim $(CONFIG) power --corner tt

lanes: setup
	$(SIGNOFF) sim $(CONFIG) lanes --corner tt

jitter: setup
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt

model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Remake the logic bench's delay tables in tests/cases, one model bench run a corner
tables: setup
	for corner in tt ss ff; do OUTQUAD_TABLES_OUT=$(CURDIR)/tests/cases $(SIGNOFF) sim $(CONFIG) model --corner $$corner || exit 1; done

# Check the receiver, detector, divider and spine on their own, at every corner
blocks: setup
	for block in rx pd div8 spine rflop; do $(PYTHON) benches/blocks/$$block.py || exit 1; done

clean:
	rm -rf build
