SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all build function test pytest signoff decks check-decks crossings settling-rc settling-feed clean

all: function

build: rtl sizing check-decks layout model

function: build
	signoff sim signoff/mazethresh.toml function --corner tt

test: build pytest rtl-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run in three lanes that together use the machine's cores once, each configuration into
# its own log, printed whole when all have ended. With every configuration on every core and the others at a
# lower priority than the lead, a run of the others waited for the CPU: the ladder's 181 s linearity runs took
# 28 to 29 minutes of wall time against signoff's 30-minute time-out. In a lane each run has a core, so its
# wall time stays near its CPU time. The lanes share one priority, so that none waits while the stock flow or
# signoff's own work briefly takes a core more. The lead lane holds the longest runs and sets the wall time,
# the second the pair, and the rest run one after another on one core.
SIGNOFF_CORES ?= $(shell nproc)
SIGNOFF_LEAD := signoff/mazethresh.toml
SIGNOFF_SECOND := signoff/pair.toml
SIGNOFF_REST := $(filter-out $(SIGNOFF_LEAD) $(SIGNOFF_SECOND),$(SIGNOFF_CONFIGS))
SECOND_JOBS := 2
LEAD_JOBS := $(shell jobs=$$(( $(SIGNOFF_CORES) - $(SECOND_JOBS) - 1 )); [ $$jobs -ge 1 ] && echo $$jobs || echo 1)

signoff:
	@mkdir -p build/signoff-logs; rm -f build/signoff-logs/*; \
	run() { name=$$(basename $$1 .toml); \
		TMPDIR=$$(mktemp -d) signoff run -j $$2 $$1 > build/signoff-logs/$$name.log 2>&1; \
		echo $$? > build/signoff-logs/$$name.status; }; \
	run $(SIGNOFF_LEAD) $(LEAD_JOBS) & \
	run $(SIGNOFF_SECOND) $(SECOND_JOBS) & \
	( for config in $(SIGNOFF_REST); do run $$config 1; done ) & \
	wait; \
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

# the settling steps once at slow on the resistive extraction, and on the lane's 2 Ohm supply feed, outside CI;
# doc/records keeps what each printed. A record may miss rows, so signoff's verdict is printed and the
# record is refused only when the run printed no figures.
SETTLING_RECORDS := build/settling-records

settling-rc: build
	@mkdir -p $(SETTLING_RECORDS)
	$(PYTHON) scripts/record_configs.py resistive > $(SETTLING_RECORDS)/mazethresh_rc.toml
	signoff sim $(SETTLING_RECORDS)/mazethresh_rc.toml settling --corner slow --samples 0 \
		--out $(SETTLING_RECORDS)/rc > $(SETTLING_RECORDS)/rc.log || tail -n 8 $(SETTLING_RECORDS)/rc.log
	grep -q '^settle_carry_peak_ns = ' $(SETTLING_RECORDS)/rc/spec/settling/slow/post.log
	cp $(SETTLING_RECORDS)/rc/spec/settling/slow/post.log doc/records/settling_slow_rc.txt

settling-feed: build
	@mkdir -p $(SETTLING_RECORDS)
	steps=$$($(PYTHON) scripts/gen_benches.py --feed --out $(SETTLING_RECORDS)) && \
	$(PYTHON) scripts/record_configs.py feed --deck $(SETTLING_RECORDS)/settling_feed.sp --steps $$steps \
		> $(SETTLING_RECORDS)/mazethresh_feed.toml
	signoff sim $(SETTLING_RECORDS)/mazethresh_feed.toml settling --corner slow --samples 0 \
		--out $(SETTLING_RECORDS)/feed > $(SETTLING_RECORDS)/feed.log || tail -n 8 $(SETTLING_RECORDS)/feed.log
	grep -q '^settle_carry_peak_ns = ' $(SETTLING_RECORDS)/feed/spec/settling/slow/post.log
	cat $(SETTLING_RECORDS)/feed/spec/settling/slow/post.log > doc/records/settling_slow_feed.txt
	grep -E '^(charge|vdd|vss)_\w+ = ' $(SETTLING_RECORDS)/feed/spec/settling/slow/run.log >> doc/records/settling_slow_feed.txt

decks:
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_pair_benches.py

# the committed decks of both generators must equal what they type out
check-decks:
	@mkdir -p build/decks
	@$(PYTHON) scripts/gen_benches.py --out build/decks
	@$(PYTHON) scripts/gen_pair_benches.py --out build/decks
	@for deck in function power settling pair_static pair_steps pair_supply; do \
		diff -q build/decks/$$deck.sp benches/$$deck.sp || exit 1; \
	done

clean:
	rm -rf build

include sizing/sizing.mk
include rtl/rtl.mk
include layout/layout.mk
include model/model.mk
include doc/plots.mk
include flow/flow.mk
