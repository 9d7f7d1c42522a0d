PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup tables device-noise layout plots-layout sim sim-all crossings test check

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
# Every bench simulates the extracted core, so the layout comes first.
sim: layout
	$(SIGNOFF) sim signoff/thovra.toml function --corner typical

sim-all: layout
	for bench in noise gain steps cmloop headroom power startup glitch function; do \
		$(SIGNOFF) sim signoff/thovra.toml $$bench --corner typical || exit 1; \
	done

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Run by hand on the schematic and recorded in doc/crossings.rst; not part of the sign-off.
CROSSINGS := slow_cold_high,fast_hot_low,fast_cold,slow_hot_passives_low,slow_cold_passives_low,fast_hot_passives_high

crossings: layout
	for bench in gain noise steps cmloop headroom startup function; do \
		$(SIGNOFF) sim signoff/crossings/thovra.toml $$bench --corner $(CROSSINGS) --schematic --samples 0 -j $(JOBS) \
			--out build/crossings/$$bench > build/crossings.$$bench.log || exit 1; \
		grep -E "^$$bench " build/crossings.$$bench.log; \
	done

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

check: test layout
	for config in $(CONFIGS); do $(SIGNOFF) run -v $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
