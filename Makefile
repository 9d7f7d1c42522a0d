PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup tables device-noise layout plots-layout sim sim-all test check

# SETUP
setup: build/setup.done

build/setup.done: requirements.txt tools/setup.sh
	bash tools/setup.sh
	mkdir -p build && touch $@

# DEVICE TABLES
tables: setup
	$(PYTHON) tools/gmid.py --jobs $(JOBS)

device-noise: setup
	$(PYTHON) tools/device_noise.py

# LAYOUT
layout: setup
	$(PYTHON) layout/core.py

plots-layout: layout
	$(PYTHON) layout/plot.py

# MAIN JOB
sim: setup
	$(SIGNOFF) sim signoff/thovra.toml function --corner typical

sim-all: setup
	for bench in noise gain steps cmloop headroom power function; do \
		$(SIGNOFF) sim signoff/thovra.toml $$bench --corner typical || exit 1; \
	done

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

check: test layout
	for config in $(CONFIGS); do $(SIGNOFF) run -v $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
