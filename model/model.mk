MODEL_BUILD := build/model
OPENVAF ?= openvaf

.PHONY: model

model: $(MODEL_BUILD)/mazethresh_dac.osdi

$(MODEL_BUILD)/mazethresh_dac.osdi: model/mazethresh_dac.va
	@mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

# test mode over every transition code at each corner, on the model; doc/records/testmode.md keeps the result
RECORDS_RUNS := build/records
RECORDS_JOBS ?= 4

.PHONY: records

records: build/extracted/dac_ladder_merged.spice
	rm -rf $(RECORDS_RUNS)
	signoff sim signoff/mazethresh.toml model --corner tt,slow,fast,slow_cold \
		-j $(RECORDS_JOBS) --out $(RECORDS_RUNS)/model
	signoff sim signoff/mazethresh.toml cmp_offset --corner tt,slow,fast,slow_cold --samples 0 \
		-j $(RECORDS_JOBS) --out $(RECORDS_RUNS)/cmp_offset
	signoff sim signoff/mazethresh.toml cmp_offset --corner tt --samples 16 \
		-j $(RECORDS_JOBS) --out $(RECORDS_RUNS)/cmp_offset_mismatch
	$(PYTHON) scripts/testmode_records.py --runs $(RECORDS_RUNS) --out doc/records/testmode.md
