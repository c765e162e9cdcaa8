# CI budget

CI runs `make test` on a clean clone: the pytest cases, the logic's offset-removal test and `signoff run` on every configuration in signoff/, the four configurations side by side. Its budget is 30 minutes of wall time on 8 cores, no bench run over 15 minutes of CPU at tt, and 240 CPU-minutes over all runs. .ci/run samples the CPU time of every process in a bench's run folder every 0.5 s with scripts/cpu_watch.py and prints the table below at its end, with the CPU time of `make test` as a whole. A process's last half second can be missed, and the signoff tool's own processes, which run in the project's root, are counted only in the total.

## The CI run

The clean-clone run of .ci/run on 8 cores, with an empty HOME and CI=true, took 2876 s of wall time, and `make test` in it 19402 s of CPU (19265 s user and 138 s system), 323.4 CPU-minutes. Each bench's runs:

| configuration | bench | runs | CPU a run, mean (s) | CPU a run, largest (s) | CPU in all (min) |
|---|---|---|---|---|---|
| mazethresh | testmode | 6 | 1132 | 1244 | 113.2 |
| mazethresh | settling | 8 | 331 | 348 | 44.1 |
| pair | pair_steps | 4 | 599 | 652 | 40.0 |
| pair | pair_static | 20 | 110 | 119 | 36.6 |
| mazethresh | retimer_hold | 1 | 912 | 912 | 15.2 |
| ladder | ladder_linearity | 4 | 181 | 198 | 12.1 |
| mazethresh | function | 4 | 135 | 144 | 9.0 |
| mazethresh | cmp_offset | 16 | 28 | 37 | 7.4 |
| pair | fault pair_channel_bit3_crossed | 1 | 436 | 436 | 7.3 |
| crossings | linearity | 19 | 20 | 22 | 6.4 |
| mazethresh | linearity | 20 | 19 | 21 | 6.2 |
| ladder | width_bias | 4 | 53 | 56 | 3.5 |
| pair | pair_supply | 1 | 190 | 190 | 3.2 |
| mazethresh | observe_gate | 4 | 34 | 46 | 2.3 |
| mazethresh | fault driver_bit3_crossed | 1 | 97 | 97 | 1.6 |
| mazethresh | fault driver_leg4_same_phase | 1 | 93 | 93 | 1.6 |
| mazethresh | model | 4 | 19 | 20 | 1.3 |
| mazethresh | power | 1 | 68 | 68 | 1.1 |
| crossings | comparator | 7 | 8 | 9 | 0.9 |
| ladder | ladder | 4 | 10 | 10 | 0.6 |
| ladder | drc (tools) | 1 | 38 | 38 | 0.6 |
| mazethresh | comparator | 4 | 8 | 10 | 0.5 |
| ladder | cells (tools) | 1 | 18 | 18 | 0.3 |
| mazethresh | fault test_sar_clipped_from_trial | 1 | 11 | 11 | 0.2 |
| mazethresh | logic | 1 | 9 | 9 | 0.1 |
| mazethresh | cells (tools) | 1 | 2 | 2 | 0.0 |
| crossings | cells (tools) | 1 | 2 | 2 | 0.0 |
| pair | cells (tools) | 1 | 2 | 2 | 0.0 |
| mazethresh | reset | 1 | 0 | 0 | 0.0 |
| mazethresh | flow | 1 | 0 | 0 | 0.0 |
| all | | 143 | | | 315.4 |

The budget is not met in this run: 323.4 CPU-minutes against 240 and 2876 s against 30 minutes, and the testmode runs took 1132 s of CPU on average (18.9 minutes at the largest), against 867 s in the CI run before the pair (1511 s of wall time, 186.5 CPU-minutes). The machine ran slower than when the benches were timed. The same ngspice run, the pair's static deck at tt alone on the idle machine, took 70.6 s at the start of the work on the pair and 85 to 87 s just before this CI run, and every bench of the single channel, unchanged but for power, took 12 to 42 % more CPU than in the CI run before. Two earlier CI runs of the same work gave 283 CPU-minutes in 2461 s with the configurations side by side and 287.5 CPU-minutes in 2670 s with them in three lanes that used each core once, so running fewer at a time did not bring the CPU time down, and the lanes were dropped. Scaled by the reference deck (70.6 s against 86 s), this run's CPU time comes to about 265 CPU-minutes, of which the pair's four benches and its fault take 87.1 in this table. The budget stands in signoff/pending.

The stock flow runs OpenROAD in build/flow, outside the run folders, so its 2 cores count in the total of `make test` and not in its row, and so does the signoff tool's own work. That work, pytest, the logic test and the samples' last half second make up the difference between the table's total and that of `make test`. The longest benches come first in signoff/mazethresh.toml and signoff/pair.toml, and crossings.toml, ladder.toml and pair.toml run at a lower priority than mazethresh.toml, whose test-mode runs set the wall time.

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
