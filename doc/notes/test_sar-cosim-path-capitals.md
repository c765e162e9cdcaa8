# test_sar: co-simulation lost under a folder with capitals

## Failure

A clean clone under a folder whose name holds an upper-case letter (as `mktemp -d` often
names one, for example `Work.k9eW`) ended SIGNOFF FAIL. testmode and testmode_mismatch gave
no value, each with "test_sar did not finish the calibration". ngspice had printed "Unable
to open input file" on stderr, and both passes had run to their end with no logic.

## Cause

ngspice lower-cases the strings of a model card, and the sim_args path of the d_cosim model
is one of them. The build at build/rtl/test_sar_testmode.vvp under `Work.k9eW` was looked
for under `work.k9ew`, which does not exist. The failed load is only a message, after which
d_cosim either goes on with every logic output low or hangs. In scratch runs of a deck of
test_sar alone with such a path, ngspice hung at the first time step in 13 and 11 of two sets
of 20 runs, with both of its threads waiting. Before it hangs, the run log holds
"mismatched XSPICE/co-simulator input counts: 7/0".

## Fix

The testmode bench copies the build into its run folder, where ngspice runs, and hands
d_cosim the copy's lower-case file name relative to that folder. No part of the path then
passes through the lower-casing. The d_cosim and bridge lines are kept in
benches/testmode/logic.sp, which the bench and its pytest cases share.

A load that fails must end the bench at once:
- While ngspice runs, the bench reads its log and stderr every second and stops it as soon
  as either message above appears, which also ends a hung run.
- Each pass stops at 95 ns, after reset release and the mode synchronisers, and reads the
  logic outputs. The pass's mode output (observe or convert) must be high, the other low
  and the trial at 128. When the mode output is low, the deck quits there.

tests/test_testmode.py loads test_sar through d_cosim from a folder named `Work.K9eW`, as
the bench does, and expects the trial at 128. With the build's own path in that folder and
with a missing file name, each of four runs must fail within seconds, and with test_sar held
in reset the deck must quit at the check.

From a copy of the project under a folder named `CapsCheck.X1`, `signoff sim
signoff/mazethresh.toml testmode --corner tt --samples 0` loaded test_sar in both passes and
gave code_error_peak_lsb = 1 (extracted ladder, the other blocks as schematics), the same
figures as the run from a path without capitals. `signoff sim signoff/mazethresh.toml logic
reset --corner tt` from the same copy gave 0 failures in 3878 checks and 0 unknown outputs.
The other paths that reach ngspice, the .include lines of the decks and the model's
pre_osdi command in the .control section, keep their case.
