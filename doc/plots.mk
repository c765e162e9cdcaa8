DATASHEET_RUNS := build/datasheet
DATASHEET_JOBS ?= 2

.PHONY: datasheet-plots pair-plot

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

# the pair's two runs are cleared and made again, the other runs left as they are
pair-plot: build/extracted/dac_ladder_merged.spice
	rm -rf $(DATASHEET_RUNS)/pair_static $(DATASHEET_RUNS)/pair_static_mismatch
	signoff sim signoff/pair.toml pair_static --corner tt,slow,fast,slow_cold --samples 0 \
		-j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/pair_static
	signoff sim signoff/pair.toml pair_static --corner tt --samples 16 \
		-j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/pair_static_mismatch
	$(PYTHON) scripts/pair_plot.py --runs $(DATASHEET_RUNS) --out doc
