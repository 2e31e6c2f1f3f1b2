# res1 drawn into build/layout: kit PCells, arrays, DRC and the snapshot

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH = $(KLAYOUT_TECH)
DECK = $(KLAYOUT_TECH)/tech/drc
BUILD = ../build/layout

.PHONY: all drc png clean

all: $(BUILD)/res1_arrays.gds

# kit PCells, one KLayout run each
$(BUILD)/cmim_unit.gds: pcell.py
	mkdir -p $(BUILD)
	klayout -zz -r pcell.py -rd cell=cmim -rd name=cmim_unit -rd params="w=1.6u,l=1.6u" -rd out=$@

$(BUILD)/res1_arrays.gds: res1.py $(BUILD)/cmim_unit.gds
	$(PYTHON) res1.py --cmim $(BUILD)/cmim_unit.gds --out $@

# The deck is called directly because run_drc.py starts it with one thread per core.
# Density is left out, since it applies to a finished chip and not to a block.
drc: $(BUILD)/res1_arrays.gds
	mkdir -p $(BUILD)/drc
	klayout -b -r $(DECK)/ihp-sg13g2.drc -rd threads=1 -rd run_mode=deep -rd density=false \
	  -rd drc_json_default=$(DECK)/rule_decks/sg13g2_tech_default.json \
	  -rd drc_json=$(KLAYOUT_TECH)/python/sg13g2_pycell_lib/sg13g2_tech_mod.json \
	  -rd topcell=res1_arrays -rd input=$(abspath $<) -rd tables=main \
	  -rd report=$(abspath $(BUILD))/drc/res1_arrays.lyrdb -rd log=$(abspath $(BUILD))/drc/res1_arrays.log \
	  > $(BUILD)/drc/run.log
	@echo "DRC items: $$(grep -c '<item>' $(BUILD)/drc/res1_arrays.lyrdb)"

png: $(BUILD)/res1_arrays.gds
	klayout -zz -r snapshot.py -rd gds=$< -rd png=../doc/res1_arrays.png \
	  -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd width=700 -rd height=900

clean:
	rm -rf $(BUILD)
