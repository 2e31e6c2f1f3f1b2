# res1 drawn into build/layout: kit PCells, the drawing, DRC and the snapshot

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH = $(KLAYOUT_TECH)
DECK = $(KLAYOUT_TECH)/tech/drc
BUILD = ../build/layout
PCELLS = $(BUILD)/pcells
NETLIST ?= ../design/res1.spice
TOP ?= res1
# KLayout runs for the PCells one at a time, each with its own TMPDIR, where the kit's
# PCell library writes its preprocessed modules under fixed names
JOBS = 1

.PHONY: all drc png clean FORCE

all: $(BUILD)/res1.gds

# the netlist's path, rewritten only when another netlist is named, so that a switch rebuilds
$(BUILD)/netlist: FORCE
	mkdir -p $(BUILD)
	echo $(abspath $(NETLIST)) | cmp -s - $@ || echo $(abspath $(NETLIST)) > $@

$(PCELLS)/list: res1.py res1_ota.py $(NETLIST) $(BUILD)/netlist
	mkdir -p $(PCELLS)
	$(PYTHON) res1.py --netlist $(NETLIST) --list > $@.new
	xargs -P $(JOBS) -L 1 sh -c 'test -f $(PCELLS)/$$0.gds && exit 0; scratch=$$(mktemp -d); \
	  TMPDIR=$$scratch klayout -zz -r pcell.py -rd cell=$$1 -rd name=$$0 -rd params="$$2" -rd out=$(PCELLS)/$$0.gds; \
	  status=$$?; rm -rf $$scratch; exit $$status' < $@.new
	mv $@.new $@

$(BUILD)/res1.gds: res1.py res1_ota.py $(PCELLS)/list
	$(PYTHON) res1.py --pcells $(PCELLS) --netlist $(NETLIST) --out $@

# The deck is called directly because run_drc.py starts it with one thread per core.
# Density is left out, since it applies to a finished chip and not to a block.
drc: $(BUILD)/$(TOP).gds
	mkdir -p $(BUILD)/drc
	klayout -b -r $(DECK)/ihp-sg13g2.drc -rd threads=1 -rd run_mode=deep -rd density=false \
	  -rd drc_json_default=$(DECK)/rule_decks/sg13g2_tech_default.json \
	  -rd drc_json=$(KLAYOUT_TECH)/python/sg13g2_pycell_lib/sg13g2_tech_mod.json \
	  -rd topcell=$(TOP) -rd input=$(abspath $<) -rd tables=main \
	  -rd report=$(abspath $(BUILD))/drc/$(TOP).lyrdb -rd log=$(abspath $(BUILD))/drc/$(TOP).log \
	  > $(BUILD)/drc/$(TOP).run.log
	@echo "DRC items: $$(grep -c '<item>' $(BUILD)/drc/$(TOP).lyrdb)"

png: $(BUILD)/res1.gds
	klayout -zz -r snapshot.py -rd gds=$< -rd png=../doc/res1_layout.png \
	  -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd width=1000 -rd height=520

clean:
	rm -rf $(BUILD)
