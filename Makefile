PYTHON ?= python3
YOSYS ?= yosys

SEQUENCER := build/sequencer

.PHONY: build sequencer clean

build: sequencer

sequencer: $(SEQUENCER)/cueban_sequencer.sp

$(SEQUENCER)/cueban_sequencer.json: rtl/cueban_sequencer.sv scripts/sequencer_synth.tcl
	mkdir -p $(SEQUENCER)
	TMPDIR=/tmp $(YOSYS) -q -l $(SEQUENCER)/yosys.log -c scripts/sequencer_synth.tcl

$(SEQUENCER)/cueban_sequencer.sp: $(SEQUENCER)/cueban_sequencer.json scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py $< $@

clean:
	rm -rf build
