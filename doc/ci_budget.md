# CI budget

CI runs `make test` on a clean clone: the pytest cases, the logic's offset-removal test and `signoff run` on every configuration in signoff/, the four configurations in three lanes that use the machine's cores once. Its budget is 30 minutes of wall time on 8 cores, no bench run over 15 minutes of CPU at tt, and 240 CPU-minutes over all runs. .ci/run samples the CPU time of every process in a bench's run folder every 0.5 s with scripts/cpu_watch.py and prints the table below at its end, with the CPU time of `make test` as a whole. A process's last half second can be missed, and the signoff tool's own processes, which run in the project's root, are counted only in the total.

## The CI run

The clean-clone run of .ci/run on ee3d12d on 8 cores, with an empty HOME and CI=true, took 2409 s of wall time, and `make test` in it 15824 s of CPU (15718 s user and 106 s system), 263.7 CPU-minutes. Each bench's runs:

| configuration | bench | runs | CPU a run, mean (s) | CPU a run, largest (s) | CPU in all (min) |
|---|---|---|---|---|---|
| mazethresh | testmode | 6 | 933 | 1001 | 93.3 |
| mazethresh | settling | 8 | 267 | 294 | 35.7 |
| pair | pair_steps | 4 | 453 | 487 | 30.2 |
| pair | pair_static | 20 | 79 | 94 | 26.2 |
| mazethresh | retimer_hold | 1 | 865 | 865 | 14.4 |
| mazethresh | cmp_offset | 16 | 34 | 39 | 9.2 |
| ladder | ladder_linearity | 4 | 123 | 134 | 8.2 |
| mazethresh | function | 4 | 114 | 126 | 7.6 |
| pair | fault pair_channel_bit3_crossed | 1 | 406 | 406 | 6.8 |
| mazethresh | linearity | 20 | 17 | 20 | 5.7 |
| crossings | linearity | 19 | 15 | 20 | 4.8 |
| pair | pair_supply | 1 | 166 | 166 | 2.8 |
| ladder | width_bias | 4 | 41 | 42 | 2.8 |
| mazethresh | observe_gate | 4 | 33 | 47 | 2.2 |
| mazethresh | fault driver_bit3_crossed | 1 | 70 | 70 | 1.2 |
| mazethresh | fault driver_leg4_same_phase | 1 | 67 | 67 | 1.1 |
| mazethresh | power | 1 | 61 | 61 | 1.0 |
| mazethresh | model | 4 | 13 | 14 | 0.9 |
| crossings | comparator | 7 | 7 | 9 | 0.9 |
| mazethresh | comparator | 4 | 10 | 12 | 0.7 |
| ladder | ladder | 4 | 8 | 8 | 0.5 |
| ladder | drc (tools) | 1 | 23 | 23 | 0.4 |
| ladder | cells (tools) | 1 | 14 | 14 | 0.2 |
| mazethresh | fault test_sar_clipped_from_trial | 1 | 8 | 8 | 0.1 |
| mazethresh | logic | 1 | 5 | 5 | 0.1 |
| crossings | cells (tools) | 1 | 3 | 3 | 0.0 |
| pair | cells (tools) | 1 | 2 | 2 | 0.0 |
| mazethresh | cells (tools) | 1 | 2 | 2 | 0.0 |
| mazethresh | reset | 1 | 1 | 1 | 0.0 |
| mazethresh | flow | 1 | 0 | 0 | 0.0 |
| all | | 143 | | | 257.0 |

The budget is not met in this run: 263.7 CPU-minutes against 240 and 2409 s against 30 minutes. With 257.0 CPU-minutes in the runs, 8 cores need at least 1928 s even if no core ever waits, so the wall time cannot meet its aim before the CPU time does. The pair's four benches and its fault take 66.0 CPU-minutes of the table, and the six testmode runs 93.3.

The CPU time of the same work moves with the machine. Another clean-clone run of ee3d12d just before this one took 2174 s and 242.8 CPU-minutes, with testmode at 877 s a run, and the run of 8556727, which the pair's figures come from, 2623 s and 292.5 CPU-minutes, with testmode at 1052 s a run. Three earlier CI runs of the same benches in lanes (the first with the function and power decks' code PWLs written differently, the first two with the lanes at three priorities) took 2499 s and 275.2 CPU-minutes, 2760 s and 302.0, and 2599 s and 283.2, with testmode at 1002 to 1177 s a run. The CI run before the lanes ran the configurations side by side at two priorities and took 3164 s and 354.7 CPU-minutes in its runs, with testmode at 1338 s a run, and it failed (doc/notes/ci-starved-runs.md). The CI run before the pair took 1511 s and 186.5 CPU-minutes.

The stock flow runs OpenROAD in build/flow, outside the run folders, so its 2 cores count in the total of `make test` and not in its row, and so does the signoff tool's own work. That work, pytest, the logic test and the samples' last half second make up the difference between the table's total and that of `make test`. The longest benches come first in signoff/mazethresh.toml and signoff/pair.toml. mazethresh.toml runs with the cores less three, pair.toml with two, and crossings.toml and ladder.toml one after the other on the last core, all at one priority, so that no run waits for the CPU and every run's wall time stays near its CPU time. signoff stops a run after 30 minutes, and after 50 and 40 minutes for testmode and retimer_hold.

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
| power | a ramp of 17 codes a clock, 160 ns, in place of one code a clock, 2.56 us; it reads 1.126 mA against 1.063 mA | 725 to 55 s (CI) |
| pair_steps | the code map swept upward once through each carry, one-period holds, one idle span, reltol 3e-4, 400 ps step cap (the pair's step-deck note) | 1204 to 368 s |

The before and after figures of this table come from single runs outside CI on a shared machine, so they vary by a few percent. Each change was checked against the figures the bench printed before it: the test-mode results, calibration decisions and offset are the same at tt, slow and one mismatch sample, the linearity levels within 0.001 LSB, the supply current within 0.04 %, the function levels within 1 uV, the retimer hold to the printed digit, and every carry's settling within 19 ps at tt.

## What the longest runs spend their time on

Three decks at tt from the run folders of an earlier CI run of the same benches were run again alone outside CI with ngspice's `rusage all`.

The testmode convert pass, cut at 250 ns (reset, the logic check and the first calibration decisions), took about 50 s alone (64 s beside a CI run): 1480 accepted and 202 rejected time points, 6054 Newton iterations on 7937 equations, and 80 % of the time in the device load. A clock period in which nothing else moves takes about 44 time points, 27 at the rising edge and 17 at the falling one, because each source breakpoint and bridge event restarts the step at a tenth of the last step or of the time to the next breakpoint, and the step then at most doubles from point to point. The bench's time therefore follows its 306 clock periods more than its activity. ngspice's bypass option and a lower itl4 left every count unchanged. Trapezoidal integration in place of Gear took 18 % fewer time points and 15 % fewer iterations (41 s), but it changes how every node is integrated, and the test-mode row already reads its limit of 1 LSB at three corners, so it was not carried into the bench.

The pair's static deck took 88 s for its 514 points: 7785 Newton iterations, 15 a point, on 13414 equations, with 62 s in the device load and 21 s in the matrix factor. Each point moves one channel by one code. The single channel's linearity sweep, run the same way, took 3568 iterations for its 256 codes, 14 a code, so the count a point is the same with one channel or two.

The runs keep every row, corner and sample where it is judged, so the remaining cut has to come from fewer clock periods in the testmode and settling decks, or from a coarser integration whose every figure is checked again. Neither was made here.
