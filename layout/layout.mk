LAYOUT_BUILD := build/layout
LADDER_GDS := $(LAYOUT_BUILD)/dac_ladder.gds
LADDER_EXTRACTED := build/extracted/dac_ladder_merged.spice
KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-check kit-rules layout-png

layout: $(LADDER_GDS) layout-check kit-rules $(LADDER_EXTRACTED)

# written under a temporary name, so a failed run leaves no GDS behind
# the kit's PCell library writes its preprocessed modules into the temporary folder under fixed names,
# so each KLayout run gets a folder of its own
$(LADDER_GDS): layout/dac_ladder.py circuits/dac_ladder.spice
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@ $(LAYOUT_BUILD)/dac_ladder.new.gds
	TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/dac_ladder.py \
		-rd netlist=circuits/dac_ladder.spice -rd gds=$(LAYOUT_BUILD)/dac_ladder.new.gds
	mv $(LAYOUT_BUILD)/dac_ladder.new.gds $@

# the whole-circuit benches simulate this netlist: Magic's capacitance with each switch's
# fingers merged back into one device, which runs them several times faster
# signoff/ladder.toml extracts the resistive view under the same name, so the capacitance-only view
# is extracted through a configuration of its own, renamed at once and refused if it holds wire resistors
$(LADDER_EXTRACTED): $(LADDER_GDS) layout/merge_fingers.py circuits/dac_ladder.spice mazethresh/netlist.py
	@mkdir -p build/extracted
	@rm -f $@ build/extracted/dac_ladder_c.spice
	printf '%s\n' 'kind = "analog"' 'kit = "ihp-sg13g2"' 'name = "dac_ladder_c"' '[[cell]]' 'name = "dac_ladder"' \
		'schematic = "circuits/dac_ladder.spice"' 'layout = "$(LADDER_GDS)"' 'parasitics = "c"' \
		> build/extracted/dac_ladder_c.toml
	signoff extract build/extracted/dac_ladder_c.toml dac_ladder
	mv build/extracted/dac_ladder.spice build/extracted/dac_ladder_c.spice
	$(PYTHON) -m mazethresh.netlist build/extracted/dac_ladder_c.spice --expect c
	$(PYTHON) layout/merge_fingers.py build/extracted/dac_ladder_c.spice $@

layout-check: $(LADDER_GDS)
	$(PYTHON) layout/centroids.py $(LADDER_GDS)

kit-rules: $(LADDER_GDS)
	$(PYTHON) layout/kit_rules.py $(LADDER_GDS)

# the committed picture of the array
layout-png: $(LADDER_GDS)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/snapshot.py \
		-rd gds=$(LADDER_GDS) -rd png=doc/dac_ladder_layout.png -rd width=900
