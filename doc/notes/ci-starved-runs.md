# CI: runs starved by the configurations' priorities

## Failure

A clean-clone CI run of the pair's final commit failed after 3164 s. The printed tail showed SIGNOFF PASS
for the pair, and `make signoff` returned 1 for another configuration. The same run's CPU table gave the
ladder's four linearity runs 156 to 157 s of CPU each, against 181 to 198 s in the CI run before, while
every other bench of that run took more CPU than before. A run that signoff stops at its time-out has its
CPU time cut short in the same way.

## Cause

The four configurations ran side by side, each with as many runs at once as the machine has cores,
mazethresh.toml at nice 0 and the others at nice 10. The lower-priority runs then waited for the CPU
while the lead's eight runs held every core. In the CI run before (2cd3b75, which passed), the ladder's
linearity runs took 181 s of CPU and 1683 to 1729 s of wall time each (from their run folders' file
times), 71 s inside signoff's 30-minute time-out for a run. On the slower machine of the failing run
they most likely went past it. Only the tail of that run's log was kept, so the ladder's own verdict was
not read.

## Fix

- The configurations run in three lanes that use the machine's cores once: mazethresh.toml with the
  cores less three, pair.toml with two, and crossings.toml and ladder.toml one after the other on the
  last, all at one priority. A run then has a core of its own, and its wall time stays near its CPU
  time.
- testmode and retimer_hold, the two longest runs, get time-outs of about twice their longest CI runs
  (50 and 40 minutes; 1421 s and 1075 s of CPU in the failing run).
