# GLOBAND build, tests and sign-off

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

SEQ = build/seq
# the kit's cell models draw a 'sorry' from iverilog for each ifnone path, so its log is kept apart
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
	$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
CONFIGS = $(filter-out %.limits.toml signoff/benches_%.toml,$(wildcard signoff/*.toml))

.PHONY: setup all seq seq-sim flow mapping tables layout test signoff pilot clean

all: seq mapping tables layout

# Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# sequencer: kit cells for the wake and pdown decks, Icarus image for d_cosim
seq: $(SEQ)/seq_cells.spice $(SEQ)/seq_cosim.vvp

$(SEQ)/seq_cells.spice: rtl/seq.sv scripts/synth_seq.sh
	scripts/synth_seq.sh $(SEQ)

$(SEQ)/seq_cosim.vvp: bench/seq_cosim.sv rtl/seq.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ -s seq_cosim bench/seq_cosim.sv rtl/seq.sv $(KIT_VERILOG) \
	  2> $(SEQ)/cosim.iverilog.log || { cat $(SEQ)/cosim.iverilog.log; exit 1; }

# the sequencer's self-checking bench in Icarus, figures for the seq bench
seq-sim:
	mkdir -p $(SEQ)
	iverilog -g2012 -o $(SEQ)/seq_tb.vvp -s seq_tb rtl/seq_tb.sv rtl/seq.sv $(KIT_VERILOG) \
	  2> $(SEQ)/tb.iverilog.log || { cat $(SEQ)/tb.iverilog.log >&2; exit 1; }
	cd $(SEQ) && vvp -n seq_tb.vvp

# routed sequencer from the stock flow, timed at slow and fast
flow:
	bash flow/run.sh

# gm/ID and delay tables that the sizing comments cite
tables: build/tables/.stamp

build/tables/.stamp: scripts/gmid.py scripts/delay_table.py
	$(PYTHON) scripts/gmid.py --corner tt --corner ss_cold
	$(PYTHON) scripts/delay_table.py --corner tt --corner ss_cold
	touch $@

# loop mapping and resistor values
mapping: build/mapping.json

build/mapping.json: scripts/mapping.py scripts/spectrum.py
	mkdir -p build
	$(PYTHON) scripts/mapping.py > $@

# first resonator, drawn
layout:
	$(MAKE) -C layout all

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# 16-clock pilot of the whole-circuit deck, for its CPU time
pilot: all
	signoff sim signoff/globand.toml pilot --corner tt

clean:
	rm -rf build
