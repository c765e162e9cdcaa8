RTL_DIR := rtl
RTL_BUILD := build/rtl
RTL_SOURCES := $(RTL_DIR)/test_sar.sv $(RTL_DIR)/test_sar_cosim.sv
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: rtl rtl-test reset-test logic-test

rtl: $(RTL_BUILD)/test_sar_cosim.vvp $(RTL_BUILD)/test_sar_testmode.vvp

$(RTL_BUILD)/test_sar_cosim.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -s test_sar_cosim -o $@ $(RTL_SOURCES)

# the testmode bench loads this build through d_cosim
# Transistor transients carry no noise, so one decision per pad level serves, and
# the bench moves the pad between the eight decisions of one calibration.
$(RTL_BUILD)/test_sar_testmode.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -s test_sar_cosim -Ptest_sar_cosim.CAL_DECISIONS=8 -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/tb_offset_removal.vvp: $(RTL_DIR)/test_sar.sv $(RTL_DIR)/tb_offset_removal.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tb_offset_removal -o $@ $^

rtl-test: $(RTL_BUILD)/tb_offset_removal.vvp
	$(VVP) -n $<

# the signoff benches outside signoff
reset-test: | $(RTL_BUILD)
	$(PYTHON) benches/reset.py --out $(RTL_BUILD)/reset

# logic-test runs the model with the parameters that the model bench takes from the extracted ladder at tt
LOGIC_PARAMETERS := $(RTL_BUILD)/model/spec/model/tt/model_parameters.txt

$(LOGIC_PARAMETERS): mazethresh/model.py model/mazethresh_dac.va circuits/dac_driver.spice \
		build/extracted/dac_ladder_merged.spice signoff/mazethresh.toml | $(RTL_BUILD)
	signoff sim signoff/mazethresh.toml model --corner tt -j 1 --out $(RTL_BUILD)/model
	test -f $@

logic-test: $(LOGIC_PARAMETERS)
	$(PYTHON) benches/logic.py --out $(RTL_BUILD)/logic --parameters $< --vdd 1.2

$(RTL_BUILD):
	mkdir -p $@
