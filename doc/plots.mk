DATASHEET_RUNS := build/datasheet
DATASHEET_JOBS ?= 2

.PHONY: datasheet-plots

# each plot names its run with these commands
datasheet-plots: build/extracted/dac_ladder_merged.spice
	rm -rf $(DATASHEET_RUNS)
	signoff sim signoff/mazethresh.toml linearity --corner tt,slow,fast,slow_cold --samples 0 \
		-j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/linearity
	signoff sim signoff/mazethresh.toml settling --corner tt,slow,fast,slow_cold --samples 0 \
		-j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/settling
	signoff sim signoff/mazethresh.toml cmp_offset --corner tt,slow,fast,slow_cold --samples 0 \
		-j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/cmp_offset
	signoff sim signoff/mazethresh.toml cmp_offset --corner tt --samples 16 \
		-j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/cmp_offset_mismatch
	$(PYTHON) scripts/datasheet_plots.py --runs $(DATASHEET_RUNS) --out doc
