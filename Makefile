PYTHON ?= python3
YOSYS ?= yosys

VENV := .venv
SEQUENCER := build/sequencer
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf rf_lowpower rf_lowgain rf_both compression wakeup wakeup_lowpower sleep startup main bodybias noise_reference

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

.PHONY: setup build sequencer tt test results clean

build: sequencer

# PYTHON ENVIRONMENT
setup: $(VENV)/installed

# The editable install lets a bench's post script import measure from any shell with the venv active.
$(VENV)/installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(VENV)/bin/pip install --quiet --editable .
	touch $@

# FLOW
FLOW := build/flow
FLOW_CORES ?= 3

.PHONY: flow

build: flow

flow: $(FLOW)/cueban_sequencer.json

$(FLOW)/cueban_sequencer.json: rtl/cueban_sequencer.sv $(wildcard flow/*)
	NUM_CORES=$(FLOW_CORES) YOSYS=$(YOSYS) flow/run.sh

# SEQUENCER NETLIST
sequencer: $(SEQUENCER)/cueban_sequencer.sp

$(SEQUENCER)/cueban_sequencer.sp: $(FLOW)/cueban_sequencer.json scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py $< $@

# SEQUENCER LOADS
# The loads bench holds no row, so signoff run leaves it out. It rewrites flow/loads.sdc and benches/sequencer_loads.sp,
# which are committed, so that the flow and CI need no simulation of the macro.
LOADS := build/signoff/cueban.sim.loads

.PHONY: loads

loads: setup layout
	signoff sim signoff/cueban.toml loads --samples 0 -j $(SIM_JOBS) --out $(LOADS)
	python scripts/sequencer_loads.py write $(LOADS)

# LAYOUT
LAYOUT := build/layout

.PHONY: layout plot

build: layout

layout: $(LAYOUT)/cueban_core.gds $(LAYOUT)/cueban_attenuator.gds

$(LAYOUT)/cueban_core.gds: layout/cueban_core.py
	$(VENV)/bin/python layout/cueban_core.py $@

$(LAYOUT)/cueban_attenuator.gds: layout/cueban_attenuator.py layout/cueban_core.py
	$(VENV)/bin/python layout/cueban_attenuator.py $@

plot: doc/layout.png doc/attenuator_layout.png

doc/layout.png: layout/plot.py $(LAYOUT)/cueban_core.gds
	$(VENV)/bin/python layout/plot.py $(LAYOUT)/cueban_core.gds $@

doc/attenuator_layout.png: layout/plot.py $(LAYOUT)/cueban_attenuator.gds
	$(VENV)/bin/python layout/plot.py $(LAYOUT)/cueban_attenuator.gds $@

# MODEL
MODEL := build/model

.PHONY: model

build: model

model: $(MODEL)/cueban_lna.osdi

$(MODEL)/cueban_lna.osdi: model/cueban_lna.va
	mkdir -p $(MODEL)
	openvaf $< -o $@

# RESULTS AND TESTS
tt: setup build
	signoff sim signoff/cueban.toml $(BENCHES) --corner tt --samples 0

# pytest and the configurations run side by side, each with its own log, which is printed once all end.
# The flow and the sequencer netlist build beside pytest and the drawn blocks' configurations, which
# need neither, and the macro's configuration starts once they are built.
MACRO := signoff/cueban.toml

test: setup layout model
	mkdir -p build/test
	python -m pytest -q -p no:cacheprovider tests > build/test/pytest.log 2>&1 & pids="$$!"; \
	for config in $(filter-out $(MACRO),$(CONFIGS)); do \
	    signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	{ $(MAKE) --no-print-directory sequencer > build/test/sequencer.log 2>&1 || { cat build/test/sequencer.log; exit 1; }; \
	  signoff run $(MACRO) > build/test/$$(basename $(MACRO) .toml).log 2>&1; } & pids="$$pids $$!"; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/test/pytest.log; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log 2>/dev/null || echo "make test: $$config did not run"; done; \
	exit $$status

results: setup datasheet
	for config in $(CONFIGS); do python scripts/results_table.py $$config README.md || exit 1; done
	python scripts/bench_times.py README.md $(CONFIGS)

# DATASHEET
.PHONY: datasheet

# RUN_ENDED gives the run's end as YYYY-MM-DD HH:MM UTC when build/signoff/cueban is a copy.
datasheet: setup
	python scripts/datasheet.py build/signoff/cueban $(if $(wildcard build/crossings/rf.*),--crossings build/crossings) \
	    $(if $(wildcard $(BOTH)/spec/values.csv),--bench-run rf_both=$(BOTH)) \
	    $(if $(wildcard $(LATENCY)/spec/values.csv),--bench-run sequencer=$(LATENCY)) \
	    $(if $(RUN_ENDED),--ended "$(RUN_ENDED)")

# CORNER RECORDS
CROSSING_BENCHES := rf rf_lowpower rf_lowgain bodybias startup sleep wakeup wakeup_lowpower sequencer
MISMATCH_BENCHES := rf rf_lowpower rf_lowgain wakeup
SAMPLES_TT ?= 200
SAMPLES_SS ?= 40
SIM_JOBS ?= 2

.PHONY: crossings mismatch

crossings: setup build
	python scripts/records.py crossings $(CROSSING_BENCHES) --run --jobs $(SIM_JOBS)

mismatch: setup build
	python scripts/records.py mismatch $(MISMATCH_BENCHES) --samples tt=$(SAMPLES_TT) ss_cold=$(SAMPLES_SS) --run --jobs $(SIM_JOBS)

# DATASHEET RUNS
# rf_both holds no row, so signoff run leaves it out, and signoff run takes the sequencer bench at tt only.
BOTH := build/signoff/cueban.sim.rf_both
LATENCY := build/signoff/cueban.sim.sequencer

.PHONY: both latency

both: setup build
	signoff sim signoff/cueban.toml rf_both --samples 0 -j $(SIM_JOBS) --out $(BOTH)

latency: setup build
	signoff sim signoff/cueban.toml sequencer --corner ss_cold --samples 0 -j $(SIM_JOBS) --out $(LATENCY)

# LINEARITY RECORD
.PHONY: linearity

linearity: setup build
	python scripts/linearity.py --run

clean:
	rm -rf build
