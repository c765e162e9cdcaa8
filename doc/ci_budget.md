# CI budget

CI runs `make test` on a clean clone: the pytest cases, the logic's offset-removal test and `signoff run` on every configuration in signoff/, the three configurations side by side. Its budget is 30 minutes of wall time on 8 cores, no bench run over 15 minutes of CPU at tt, and 240 CPU-minutes over all runs. .ci/run samples the CPU time of every process in a bench's run folder every 0.5 s with scripts/cpu_watch.py and prints the table below at its end, with the CPU time of `make test` as a whole. A process's last half second can be missed, and the signoff tool's own processes, which run in the project's root, are counted only in the total.

## The CI run

The clean-clone run of .ci/run on 8 cores, with an empty HOME and CI=true, took 1511 s of wall time, and `make test` in it 11190 s of CPU (11110 s user and 81 s system), 186.5 CPU-minutes. Each bench's runs:

| configuration | bench | runs | CPU a run, mean (s) | CPU a run, largest (s) | CPU in all (min) |
|---|---|---|---|---|---|
| mazethresh | testmode | 6 | 867 | 941 | 86.7 |
| mazethresh | settling | 8 | 234 | 259 | 31.2 |
| mazethresh | power | 1 | 725 | 725 | 12.1 |
| mazethresh | retimer_hold | 1 | 720 | 720 | 12.0 |
| ladder | ladder_linearity | 4 | 133 | 144 | 8.9 |
| mazethresh | function | 4 | 94 | 99 | 6.3 |
| mazethresh | cmp_offset | 16 | 22 | 27 | 5.8 |
| crossings | linearity | 19 | 15 | 17 | 4.9 |
| mazethresh | linearity | 20 | 12 | 13 | 3.9 |
| ladder | width_bias | 4 | 41 | 45 | 2.7 |
| mazethresh | observe_gate | 4 | 22 | 30 | 1.4 |
| mazethresh | model | 4 | 15 | 15 | 1.0 |
| mazethresh | fault driver_bit3_crossed | 1 | 56 | 56 | 0.9 |
| mazethresh | fault driver_leg4_same_phase | 1 | 52 | 52 | 0.9 |
| crossings | comparator | 7 | 7 | 8 | 0.9 |
| ladder | ladder | 4 | 7 | 8 | 0.5 |
| mazethresh | comparator | 4 | 6 | 8 | 0.4 |
| ladder | drc (tools) | 1 | 24 | 24 | 0.4 |
| ladder | cells (tools) | 1 | 14 | 14 | 0.2 |
| mazethresh | fault test_sar_clipped_from_trial | 1 | 7 | 7 | 0.1 |
| mazethresh | logic | 1 | 5 | 5 | 0.1 |
| mazethresh | cells (tools) | 1 | 2 | 2 | 0.0 |
| crossings | cells (tools) | 1 | 2 | 2 | 0.0 |
| mazethresh | reset | 1 | 1 | 1 | 0.0 |
| mazethresh | flow | 1 | 0 | 0 | 0.0 |
| all | | 116 | | | 181.3 |

Every run at tt is within 15 minutes of CPU: the longest, testmode, takes 842 s there. Its run at slow_cold takes 941 s (15.7 minutes). The comparator decides slowest there (15.7 ns at the top of the window), and the convert pass keeps its tight truncation test until each decision. The target names tt alone. The stock flow runs OpenROAD in build/flow, outside the run folders, so its 2 cores count in the total of `make test` and not in its row, and so does the signoff tool's own work. That work, pytest, the logic test and the samples' last half second make up the difference between the table's 181.3 CPU-minutes and the 186.5 of `make test`.

The three configurations run side by side, with crossings.toml and ladder.toml at a lower priority than mazethresh.toml, whose test-mode runs set the wall time, and the longest benches come first in signoff/mazethresh.toml so that they start early.

## Where the time went

Before this table the testmode bench took about 25 minutes a run, the linearity runs of two configurations about 80 CPU-minutes, and a CI run 2293 s and about 306 CPU-minutes. The time came out of the benches, with every row, corner and sample judged where it was and no netlist changed.

| bench | change | CPU a run at tt, before and after |
|---|---|---|
| testmode | the observe pass relaxes ngspice's truncation test, which XSPICE devices cut from 7 to 1, and caps its step at 2 ns, and the convert pass relaxes it only while the clock tree and flip-flops move, keeping it tight through each edge that ends a bit and until the comparator has decided | 1395 to 779 s |
| linearity | one DC sweep whose codes each start from the one before, in place of 256 operating points from zero | 71 to 18 s |
| power, function | step capped at 1 ns in place of 100 ps, and function ends at its last read | 840 to 660 s, 159 to 107 s |
| retimer_hold | the two bracket runs serve both searches, and each run ends at 7.5 ns | 822 to 659 s |
| observe_gate | one sweep of pad current and code | 58 to 27 s |
| cmp_offset | step capped at 0.2 ns | 31 to 22 s |
| settling | step capped at 100 ps in place of 50 ps | 264 to 225 s |

The before and after figures of this table come from single runs outside CI on a shared machine, so they vary by a few percent. Each change was checked against the figures the bench printed before it: the test-mode results, calibration decisions and offset are the same at tt, slow and one mismatch sample, the linearity levels within 0.001 LSB, the supply current within 0.04 %, the function levels within 1 uV, the retimer hold to the printed digit, and every carry's settling within 19 ps at tt.
