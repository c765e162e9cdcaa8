SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all build function test pytest signoff decks check-decks crossings clean

all: function

build: rtl sizing check-decks layout model

function: build
	signoff sim signoff/mazethresh.toml function --corner tt

test: build pytest rtl-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, which is printed whole when all have ended
signoff:
	@mkdir -p build/signoff-logs; rm -f build/signoff-logs/*; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( TMPDIR=$$(mktemp -d) signoff run $$config > build/signoff-logs/$$name.log 2>&1; \
		  echo $$? > build/signoff-logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); cat build/signoff-logs/$$name.log; \
		code=$$(cat build/signoff-logs/$$name.status 2>/dev/null || echo 2); \
		[ "$$code" = 0 ] || status=$$code; \
	done; exit $$status

# each block's shortest bench once at the crossings, outside CI; doc/crossings.md records the figures
CROSSINGS := ff_hot_low,sf_hot_low,fs_hot_low,ss_hot_bcs,ff_cold_wcs,sf_cold_low,fs_cold_low
crossings: build
	signoff sim signoff/crossings.toml linearity settling function comparator --corner $(CROSSINGS) \
		--samples 0 --out build/crossings

decks:
	$(PYTHON) scripts/gen_benches.py

# the committed function, power and settling decks must equal what their generator types out
check-decks:
	@mkdir -p build/decks
	@$(PYTHON) scripts/gen_benches.py --out build/decks
	@diff -q build/decks/function.sp benches/function.sp
	@diff -q build/decks/power.sp benches/power.sp
	@diff -q build/decks/settling.sp benches/settling.sp

clean:
	rm -rf build

include sizing/sizing.mk
include rtl/rtl.mk
include layout/layout.mk
include model/model.mk
include doc/plots.mk
include flow/flow.mk
