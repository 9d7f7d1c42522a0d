PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup tables device-noise layout netlist plots-layout sim sim-all crossings test check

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

# MERGED NETLIST
# signoff/thovra.toml simulates the core from this copy of Magic's netlist, whose fingers are
# merged into one instance a device.
netlist: layout
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

# MAIN JOB
# Every bench simulates the extracted core, so the layout and its netlist come first.
sim: netlist
	$(SIGNOFF) sim signoff/thovra.toml function --corner typical

sim-all: netlist
	for bench in noise gain steps cmloop headroom power startup glitch step_gain function; do \
		$(SIGNOFF) sim signoff/thovra.toml $$bench --corner typical || exit 1; \
	done

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Run by hand on the extracted core and recorded in doc/crossings.rst; not part of the sign-off.
CROSSINGS := slow_cold_high,fast_hot_low,fast_cold,slow_hot_passives_low,slow_cold_passives_low,fast_hot_passives_high

# A missed row does not stop the record: every bench runs, and the target fails at the end.
crossings: netlist
	status=0; for bench in gain noise steps cmloop headroom startup function glitch; do \
		$(SIGNOFF) sim signoff/crossings/thovra.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
			--out build/crossings/$$bench > build/crossings.$$bench.log || status=1; \
		grep -E "^($$bench |row )" build/crossings.$$bench.log; \
	done; exit $$status

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

check: test netlist
	for config in $(CONFIGS); do $(SIGNOFF) run -v $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# PLOTS
# The datasheet's curves, each from its own runs. doc/noise_n.png reads
# build/records/model_sweep/sweep.csv from make model-sweep, which is long and is not rerun here.
.PHONY: plots

PLOT_SAMPLES := 30

plots: setup netlist plots-layout
	$(SIGNOFF) sim signoff/thovra.toml gain --corner typical -j $(JOBS) --out build/plots/gain
	$(SIGNOFF) sim signoff/thovra.toml steps --corner typical --samples $(PLOT_SAMPLES) -j $(JOBS) --out build/plots/steps
	$(SIGNOFF) sim signoff/thovra.toml cmloop --corner typical,slow_cold,slow_hot,fast_hot -j $(JOBS) --out build/plots/cmloop
	$(PYTHON) tools/plots.py --samples $(PLOT_SAMPLES)

# DATASHEET RECORDS
# Figures that no locked row holds, on the sign-off netlists. The target reads the drawn core
# as it stands and does not redraw it, so that it can run beside work that reads the GDS.
.PHONY: records

RECORDS_CONFIG := signoff/records/thovra.toml
RECORDS_CORNERS := typical,slow_cold,slow_hot,fast_hot
RECORDS_SAMPLES := 30

records: setup
	@test -f build/extracted/core_merged.spice || { echo "records: build/extracted/core_merged.spice is missing, so run make netlist first" >&2; exit 1; }
	mkdir -p build/records
	for bench in compression supply cmrange; do \
		$(SIGNOFF) sim $(RECORDS_CONFIG) $$bench --corner $(RECORDS_CORNERS) -j $(JOBS) \
			--out build/records/$$bench > build/records/$$bench.log || { cat build/records/$$bench.log; exit 1; }; \
	done
	$(SIGNOFF) sim $(RECORDS_CONFIG) offset --corner typical --samples $(RECORDS_SAMPLES) -j $(JOBS) \
		--out build/records/offset > build/records/offset.log || { cat build/records/offset.log; exit 1; }
	$(SIGNOFF) sim $(RECORDS_CONFIG) supply --corner typical --samples $(RECORDS_SAMPLES) -j $(JOBS) \
		--out build/records/supply_samples > build/records/supply_samples.log || { cat build/records/supply_samples.log; exit 1; }
	@grep -hE "^(compression|supply|cmrange|offset) " build/records/compression.log build/records/supply.log \
		build/records/cmrange.log build/records/offset.log build/records/supply_samples.log

# MODEL RECORDS
# Too long for CI. The sweep compares the model with the extracted circuit over N and source
# resistance. The step-error distribution takes the segment spread from 30 seeds of a
# fifteen-segment deck on the segment schematic, run outside signoff.
.PHONY: model-sweep model-steps

MODEL_DRAWS := 1000

model-sweep: netlist
	$(SIGNOFF) sim signoff/records/thovra.toml model_sweep --corner typical --out build/records/model_sweep
	cp build/records/model_sweep/spec/model_sweep/typical/sweep.csv build/records/model_sweep/sweep.csv

model-steps: netlist
	$(SIGNOFF) sim signoff/thovra.toml model --corner typical --out build/records/model
	$(PYTHON) model/mismatch.py --measure 30 --out build/records/segment_spread --jobs $(JOBS)
	$(PYTHON) model/mismatch.py --model build/records/model/spec/model/typical/model.json \
		--spread build/records/segment_spread --draws $(MODEL_DRAWS) --seed 1

# RC RECORD
# The core's wiring resistance put back (signoff/records/rc.toml), for the wiring budget of the
# layout. Too long for CI. Like make records, it reads the drawn core as it stands.
# -D core_netlist= is needed, because signoff/thovra.toml otherwise simulates the merged
# capacitance-only netlist. Only the benches that solve with KLU are run: the noise deck needs
# Sparse 1.3, which reaches no operating point on the rc netlist in useful time (design note
# RC record of the drawn core).
.PHONY: records-rc

RC_CONFIG := signoff/records/rc.toml
RC_RUNS := gain_slow_hot steps_typical gain_typical steps_slow_hot
RC_JOBS ?= 3

records-rc: setup
	@test -f build/gds/core.gds || { echo "records-rc: build/gds/core.gds is missing, so run make layout first" >&2; exit 1; }
	mkdir -p build/records/rc
	for run in $(RC_RUNS); do \
		bench=$${run%%_*}; corner=$${run#*_}; \
		$(SIGNOFF) sim $(RC_CONFIG) $$bench --corner $$corner --samples 0 -D core_netlist= -j $(RC_JOBS) \
			--out build/records/rc/$$run > build/records/rc/$$run.log || { cat build/records/rc/$$run.log; exit 1; }; \
	done
	@for run in $(RC_RUNS); do grep -hE "^(gain|steps) " build/records/rc/$$run.log; done
