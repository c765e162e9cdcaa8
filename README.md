# mazethresh

mazethresh is the slicer-threshold DAC of an optical-link receive lane in IHP SG13G2. An 8-bit code sets a level from VDD/3 to 7/12 VDD (0.400 V to 0.700 V at 1.2 V) on the slicer preamp input, in steps of VDD/1020, and every level is a ratio of the supply. The core is an asymmetric subranging R-2R ladder after Cox, Noren and Bhattacharya (Asymmetrical Subranging R2R DAC in ULP, sections 4 and 5): every leg switches one of two mutually exclusive dividers onto its node, one giving v+ and the other v-, each with a parallel resistance of 2R. Bits 7:5 drive seven unary legs on the output and bits 4:0 a five-leg binary ladder behind it, so a major carry changes one unary leg and the five binary legs. A retiming latch with matched drivers applies all twelve legs on one clock edge. A transmission-gate test mux, a PMOS-input StrongARM comparator and a successive-approximation test mode in SystemVerilog measure the transfer in production test.

```
                    clk (100 MHz)
                        |
 code_in[7:0] --->+-------------+  q, qb   +------------+  b, bb   +------------+  dac_out
 trial[7:0] ----->| dac_retimer |--------->| dac_driver |--------->| dac_ladder |----+----> slicer, 60 fF
 convert -------->| mux, 3 to 7 |   x12    | 24 chains  |   x12    | 7 unary,   |    |
                  | 12 flops    |          +------------+          | 5 binary   |    |
                  +-------------+                                  +------------+    |
                        ^ trial, convert                                             |
 mode, start,     +-----------+   clk_cmp   +---------------+ inp                    |
 calibrate ------>| test_sar  |------------>| cmp_strongarm |<-----------------------+
                  | (RTL)     |<------------|  NOR latch    |<-----+ inm             |
                  +-----------+  decision   +---------------+      |                 |
                        |  observe          +----------+           |                 |
                        +------------------>| test_mux |-----------+                 |
                                            |          |<----------------------------+
                                  pad <---->|          |
                                            +----------+
```

## Results

The ladder is drawn (layout/dac_ladder.py) and extracted twice. signoff/ladder.toml judges its static rows on the extraction with wire resistance, and every bench of the whole circuit simulates the capacitance-only extraction, with each switch's fingers merged into one device. Every other block is simulated as its schematic (transistor level, with junction areas and estimated wire loads). The view column says which. Figures come from `signoff run` on the configuration named in the run column, in the final CI run of the pair (`.ci/run` on a clean clone with an empty HOME, CI=true, 8 cores), which took 2623 s and 292.5 CPU-minutes; a later clean-clone run of ee3d12d, whose changes since are to the documents alone, passed the same rows in 2409 s and 263.7 CPU-minutes, and gives the CPU times. Every figure of the single channel is that of the CI run before the pair, but for the supply current. The CPU and wall-time budget is met in neither run; doc/ci_budget.md gives each bench's CPU time a run and the reason, and signoff/pending lists it.

| row | limit | tt | slow | fast | slow_cold | view | run |
|---|---|---|---|---|---|---|---|
| code-0 error, ladder alone | within +-2 LSB | +0.053 LSB | +0.297 | +0.070 | -0.122 | extracted with wire resistance | signoff/ladder.toml |
| full-scale error, ladder alone | within +-2 LSB | -0.192 LSB | -0.272 | +0.021 | -0.418 | extracted with wire resistance | signoff/ladder.toml |
| DNL, INL, peak, ladder alone (own rows) | at most 0.5, 1 LSB | 0.116, 0.122 LSB | 0.125, 0.113 | 0.140, 0.128 | 0.110, 0.123 | extracted with wire resistance | signoff/ladder.toml |
| monotonic, ladder alone (own row) | every corner | yes | yes | yes | yes | extracted with wire resistance | signoff/ladder.toml |
| code 0, full scale and carry DNL moved by a 20 nm width bias (own rows) | at most 0.2, 0.2, 0.03 LSB | 0.013, 0.010, 0.0031 LSB | 0.017, 0.011, 0.0033 | 0.013, 0.007, 0.0031 | 0.010, 0.014, 0.0032 | extracted with wire resistance | signoff/ladder.toml |
| code-0 error | within +-2 LSB | -0.152 LSB | +0.113 | -0.159 | -0.311 | extracted ladder | signoff/mazethresh.toml |
| full-scale error | within +-2 LSB | -0.028 LSB | -0.126 | +0.206 | -0.267 | extracted ladder | signoff/mazethresh.toml |
| DNL, peak | at most 0.5 LSB | 0.008 LSB | 0.019 | 0.026 | 0.004 | extracted ladder | signoff/mazethresh.toml |
| DNL, 16 mismatch samples | at most 0.5 LSB | worst 0.313 LSB (sample 15) | | | | extracted ladder | signoff/mazethresh.toml |
| INL, peak | at most 1 LSB | 0.013 LSB | 0.020 | 0.025 | 0.035 | extracted ladder | signoff/mazethresh.toml |
| INL, 16 mismatch samples | at most 1 LSB | worst 0.294 LSB (sample 10) | | | | extracted ladder | signoff/mazethresh.toml |
| monotonic | every corner and sample | yes | yes | yes | yes | extracted ladder | signoff/mazethresh.toml |
| settling 127 to 128, 0.5 LSB | at most 5 ns | 1.44 ns | 2.64 | 2.36 | 2.10 | extracted ladder | signoff/mazethresh.toml |
| settling 128 to 127, 0.5 LSB | at most 5 ns | 1.88 ns | 2.78 | 1.33 | 2.92 | extracted ladder | signoff/mazethresh.toml |
| settling, worse direction (stretch) | at most 3 ns | 1.88 ns | 2.78 | 2.36 | 2.92 | extracted ladder | signoff/mazethresh.toml |
| glitch impulse (stretch) | at most 5 pV s | 3.75 pV s | 5.88 | 3.56 | 5.16 | extracted ladder | signoff/mazethresh.toml |
| settling, worst of the 14 carry steps (own row) | at most 5 ns | 4.13 ns | 4.61 | 3.70 | 4.55 | extracted ladder | signoff/mazethresh.toml |
| settling, worst of the 14 carry steps, 4 mismatch samples at slow (own row) | at most 5 ns | | worst 4.72 ns (sample 2) | | | extracted ladder | signoff/mazethresh.toml |
| glitch impulse, worst of the 14 carry steps (own row, stretch) | at most 5 pV s | 10.16 pV s | 12.05 | 11.09 | 11.56 | extracted ladder | signoff/mazethresh.toml |
| supply current, codes ramping 17 codes a clock | at most 1.5 mA | 1.126 mA | | | | extracted ladder | signoff/mazethresh.toml |
| function, clocked level error | at most 3 LSB | 0.152 LSB | 0.126 | 0.207 | 0.323 | extracted ladder | signoff/mazethresh.toml |
| test mode, transition code error | at most 1 LSB | 0 LSB | 1 | 1 | 1 | extracted ladder | signoff/mazethresh.toml |
| test mode, two mismatch samples (own row) | at most 1 LSB | 0 and 1 LSB | | | | extracted ladder | signoff/mazethresh.toml |
| comparator decision, 0.25 LSB, bottom and top of the window (own rows) | at most 30 ns | 3.53, 5.95 ns | 5.49, 8.85 | 2.36, 3.89 | 5.13, 15.69 | schematic | signoff/mazethresh.toml |
| comparator decision held through reset (own row) | held | yes | yes | yes | yes | schematic | signoff/mazethresh.toml |
| comparator offset drift across the window, 16 mismatch samples (own row) | at most 0.5 LSB | worst 0.250 LSB (sample 3) | | | | schematic | signoff/mazethresh.toml |
| model INL against transistor INL, every code | at most 0.25 LSB | 0.011 LSB | 0.012 | 0.009 | 0.036 | model and extracted ladder | signoff/mazethresh.toml |
| observe-mode wait to 0.5 LSB on a 50 pF tester pin (own row) | at most 3 us | 0.78 us | 1.47 | 0.46 | 2.86 | extracted ladder | signoff/mazethresh.toml |
| logic bench, failed checks | none, at least 256 checks | 0 of 3878 | | | | model at tt, logic in Icarus | signoff/mazethresh.toml |
| reset test, unknown output bits | none, at least 16 bits | 0 of 28 | | | | logic in Icarus | signoff/mazethresh.toml |
| test_sar routed by the stock flow, router violations | none | 0 | | | | routed layout | signoff/mazethresh.toml (flow) |
| test_sar setup slack, 5 % derate | at least 0 ns | | 2.990 ns | 4.067 | | routed layout, OpenRCX | signoff/mazethresh.toml (flow) |
| test_sar hold slack, 5 % derate | at least 0 ns | | 0.376 ns | 0.128 | | routed layout, OpenRCX | signoff/mazethresh.toml (flow) |
| retimer hold at its clk pin, against the test_sar constraints (own row) | at most -0.05 ns | | | -0.0502 ns | | schematic | signoff/mazethresh.toml |

Settling is taken from the rising clock edge at the retimer's clock pin to the last time the output leaves a band of 0.5 LSB around its final value. The glitch impulse is the area of the absolute difference between the output and its final value over the 20 ns after that edge. Each of the seven binary-to-unary carries (31/32 to 223/224) flips the five binary legs and one unary leg, so the settling bench steps through all of them in both directions, and the datasheet gives each step. The rows marked own are the project's, added for findings of the design review. The stretch rows gate nothing. The specification's settling stretch row is met. Its glitch stretch row misses at slow and slow_cold since the drivers were resized to hold every carry within 5 ns under mismatch, and the every-carry glitch row misses as before. Both stand in signoff/pending with their recorded attempts (the ladder's unit-array note and the driver's gate-lines note). The settling bench also prints every carry's settling to 0.25 LSB and the largest excursion of its tail after 1.5 ns, which the datasheet gives at every corner. `make settling-rc` ran the same steps at slow on the resistive extraction of the same GDS: the worst carry took 4.58 ns there (32 to 31), against 4.61 ns on the capacitance-only view that signs it off (doc/records/settling_slow_rc.txt).

### Crossings

signoff/crossings.toml holds the project's own rows at the crossings of the specification's ranges that the four corners do not reach, and CI runs it whole. doc/crossings.md records each block's shortest bench at every crossing.

| row | limit | worst | where | view | run |
|---|---|---|---|---|---|
| code-0 error, hot at low supply | within +-2 LSB | +0.931 LSB | ff, 1.08 V, 105 C, best-case rppd | extracted ladder | signoff/crossings.toml |
| full-scale error, hot at low supply | within +-2 LSB | +0.537 LSB | sf, 1.08 V, 105 C | extracted ladder | signoff/crossings.toml |
| DNL, 16 mismatch samples | at most 0.5 LSB | 0.338 LSB | ss, 1.08 V, 105 C, best-case rppd, sample 16 | extracted ladder | signoff/crossings.toml |
| INL, 16 mismatch samples | at most 1 LSB | 0.291 LSB | ss, 1.08 V, 105 C, best-case rppd, sample 10 | extracted ladder | signoff/crossings.toml |
| monotonic, 16 mismatch samples | every sample | yes | ss, 1.08 V, 105 C, best-case rppd | extracted ladder | signoff/crossings.toml |
| comparator decision, bottom of the window | at most 30 ns | 5.53 ns | ss, 1.08 V, 105 C, best-case rppd | schematic | signoff/crossings.toml |
| comparator decision, top of the window | at most 30 ns | 11.09 ns | fs, 1.08 V, -40 C | schematic | signoff/crossings.toml |
| comparator decision held through reset | held | yes | every crossing | schematic | signoff/crossings.toml |

doc/datasheet.md gives these figures as a reference manual, with the curves, the test procedure and the model's parameters. The logic bench also prints a stress set that no row judges: with one conversion a level and 0.32 LSB of comparator noise, the noise of the comparator before its offset-drift redesign, 4 of 3088 levels come out 2 codes off (see the conversion-noise note of test_sar). doc/records/testmode.md holds the test mode over every transition code at the four corners on the model of the unit array (`make records`, run again on the unit array, which typed out the same file as on the first drawn ladder), with no result more than 1 LSB off.

### Pair for PAM4 eye levels

mazethresh_pair (circuits/mazethresh_pair.spice) sets one differential threshold of a PAM4 slicer from two channels, t = v(outp) - v(outn) = (c_p - c_n) VDD/1020 over -255 to +255 LSB, by the code map in the datasheet. signoff/pair.toml holds its own rows, and every bench of it feeds vdd and vss each through 2 Ohm, the lane's grid. Figures come from `signoff run signoff/pair.toml` in the CI run above, capacitance-only extraction of both ladders, other blocks schematic.

| row | limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| differential DNL, INL over every t | at most 0.5, 1 LSB | 0.031, 0.051 LSB | 0.037, 0.032 | 0.052, 0.076 | 0.027, 0.041 |
| differential DNL, INL, 16 mismatch samples | at most 0.5, 1 LSB | worst 0.308, 0.514 LSB (samples 11, 14) | | | |
| monotonic | every corner and sample | yes | yes | yes | yes |
| v(outp) - v(outn) at equal codes 0, 127, 255, 16 mismatch samples | at most 1 LSB | worst 0.420 LSB (sample 4) | | | |
| common mode, largest deviation from its mean | at most 1 LSB | 0.253 LSB | 0.264 | 0.257 | 0.262 |
| settling, worst carry step of the code map, differential | at most 5 ns | 4.38 ns | 4.91 | 3.92 | 4.85 |
| settling, as above, 4 mismatch samples at slow (record outside CI, no row) | at most 5 ns | | worst 4.995 ns (sample 3) | | |
| glitch impulse, worst carry step (stretch) | at most 5 pV s | 11.87 pV s | 13.78 | 13.18 | 13.22 |
| opposite carry, t from -1 to +1 and back (stretch) | at most 5 ns | 2.07 ns | 3.61 | 1.26 | 3.27 |
| crosstalk, held channel around 5 ns after the other's full-window step | at most 0.5 LSB | 0.184 LSB | 0.292 | 0.133 | 0.292 |
| idle, either channel over ten clock periods (stretch) | at most 0.5 LSB | 0.499 LSB | 0.431 | 0.548 | 0.432 |
| supply current, both channels ramping at 100 MHz | at most 3.0 mA | 2.228 mA | | | |

The glitch and idle stretch rows miss and stand in signoff/pending. The worst carry step is channel p's 31 to 32, 88 ps inside the limit at slow. The mismatch record comes from `signoff sim signoff/pair.toml pair_steps --corner slow --samples 4`, run once outside CI on the same views: every sample held 5 ns, the worst p 31 to 32 in sample 3 with 5 ps to spare, and the glitch reached 14.37 pV s (sample 4). The pair's steps were not run on the resistive extraction, which signoff/pending lists. The planted fault pair_channel_bit3_crossed (channel n's bit 3 taken from channel p's retimer) fails the DNL row.

## Layout

dac_ladder is drawn by layout/dac_ladder.py, which `make layout` runs in KLayout. It places the kit's PCells one at a time from circuits/dac_ladder.spice and wires them in one fixed pattern that repeats with the column. Every resistor is a string of one rppd unit segment (1.2 um by 9.05 um, R = 2 kOhm) with at most one shorter trim segment of the same width, and every section is drawn as two equal dividers in parallel, each a column of 18 slots with its PMOS switch above and its NMOS switch below. The two dividers of a section sit in the two rows of the array at point images of each other, so every arm, leg and section has its centroid at the centre of the array. The series resistors share one column in each row. Each column has a dummy segment at both ends and each row a dummy column at both ends, all tied to the substrate.

Each row's vdd rail (Metal1 to Metal4 and TopMetal2) runs above its PMOS switches, its vss rail (Metal1, Metal3, Metal4) below its NMOS switches, and both span the block with their metals joined at every column gap. The two vdd rails are strapped on TopMetal2 and the two vss rails on TopMetal1 at every column gap, and the pins span the rails. The node taps reach buses for out and n0 to n4 in the middle of the block, between the two vss rails, and the switch gates come from tracks beside the switches and vertical lines on the left edge, where the gate pins are.

| figure | value | run |
|---|---|---|
| resistor array with its dummies | 337.0 um by 149.8 um (50,487 um2) | `make layout` |
| whole block | 376.5 um by 211.6 um (79,674 um2) | signoff/ladder.toml (dac_ladder.area_um2) |
| centroid offset of every leg and of the binary section, x and y | within 0.001 um | `make layout-check` |
| LU.b, farthest N+ point from a substrate tie | 11.24 um (rule 20 um) | `make kit-rules` |
| closest space beside a wide line, Metal1, Metal2 and Metal3 | 0.370, 0.510 and 0.800 um (rules 0.22, 0.24 and 0.24 um) | `make kit-rules` |
| DRC errors, LVS | none, match | signoff/ladder.toml |

![dac_ladder layout](doc/dac_ladder_layout.png)

## Commands

| command | what it does |
|---|---|
| `make` | builds the logic, the sizing tables and the ladder's layout, then runs the function bench at the typical corner and prints its table |
| `make test` | runs the pytest cases, the logic test and `signoff run` on every configuration in signoff/, the configurations in three lanes that use the cores once, each logged into build/signoff-logs/ |
| `make sizing` | sweeps sg13_lv devices at the four corners into build/sizing/ (see doc/sizing.md) |
| `make rtl`, `make rtl-test` | builds test_sar for ngspice's d_cosim, and runs the offset-removal test in Icarus |
| `make layout` | draws the ladder into build/layout/dac_ladder.gds, checks its centroids and the two kit rules, and extracts it into build/extracted/ |
| `make layout-check`, `make kit-rules` | the centroid check of every leg, and the LU.b and wide-line spacing measurements, on the drawn GDS |
| `make layout-png` | draws doc/dac_ladder_layout.png from the GDS with layout/snapshot.py |
| `make crossings` | runs each block's shortest bench at the seven crossings of signoff/crossings.toml, outside CI |
| `make decks` | types out the function, power and settling decks from scripts/gen_benches.py and the pair's decks from scripts/gen_pair_benches.py |
| `make settling-rc` | runs the settling steps once at slow on the ladder's resistive extraction, about 40 minutes, into doc/records/settling_slow_rc.txt |
| `make settling-feed` | runs the settling steps and a full-window step once at slow with each rail fed through 2 Ohm, into doc/records/settling_slow_feed.txt |
| `make model` | compiles the Verilog-A model model/mazethresh_dac.va with OpenVAF into build/model/ |
| `make records` | runs the model and cmp_offset benches at the four corners into build/records/, then test mode over every transition code on the model into doc/records/testmode.md |
| `make datasheet-plots` | runs linearity, settling and cmp_offset at the four corners into build/datasheet/, then draws the datasheet's PNGs with scripts/datasheet_plots.py (needs matplotlib) |
| `make pair-plot` | runs the pair's static deck at the four corners and in 16 samples into build/datasheet/, then draws doc/datasheet_pair.png with scripts/pair_plot.py |
| `make flow` | runs the stock OpenROAD flow of test_sar (flow/run.py) into build/flow, and prints the router violations and the slacks at the slow and fast corners |
| `make reset-test`, `make logic-test` | the reset test and the logic bench outside signoff, into build/rtl/ |

The sign-off tool `signoff` is required: it runs every bench at the typical, slow, fast and slow_cold corners with fixed-seed mismatch where the specification asks for it, judges the drawn ladder's DRC and LVS, extracts it, and holds each figure to the limits. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The other required tools are ngspice 45 with the kit's OSDI models, OpenVAF, KLayout with its Python module, Icarus Verilog, OpenROAD-flow-scripts with Yosys and OpenROAD (FLOW_HOME), make, and Python 3.11 with numpy and pytest, and matplotlib for the datasheet's plots and the pair plot's test. The kit is found through PDK_ROOT.

## Blocks

| block | file | contents |
|---|---|---|
| dac_ladder | circuits/dac_ladder.spice (typed out by scripts/gen_dac_ladder.py), drawn by layout/dac_ladder.py | 7 unary legs, 5 binary legs, the terminating v- leg, each section as two equal halves in parallel, every resistor built from one 2 kOhm rppd unit with at most one trim segment an arm, rail switches absorbed into the arms, binary switches at 35 sqrt(32/weight) Ohm a section, NMOS switches at l = 0.18 um |
| dac_driver | circuits/dac_driver.spice | 24 two-inverter chains, the binary legs' with the drive of a unary leg for their coupled gate lines, each unary leg's set for the settling of its own carry |
| dac_retimer | circuits/dac_retimer.spice | code or trial select, 3-to-7 thermometer decoder, 12 master-slave flip-flops with q and qb at equal depth |
| test_mux | circuits/test_mux.spice | break-before-make select, pad-to-dac gate, a wide pad-to-inm gate (13 to 70 Ohm) and an rppd and cap_cmim network that follows the impedance of dac_out |
| cmp_strongarm | circuits/cmp_strongarm.spice | PMOS-input StrongARM latch with a current-limiting tail, NOR set-reset latch |
| mazethresh_top | circuits/mazethresh_top.spice | the five leaves, the slicer's 60 fF cap_cmim and the wire loads estimated outside the drawn ladder |
| mazethresh_pair | circuits/mazethresh_pair.spice | two channels of the five leaves on one clock and one supply, a clock buffer for both retimers and 152 pF of nmos decoupling; its ports are in the datasheet |
| test_sar | rtl/test_sar.sv | mode control and successive-approximation search for production test |

### Ports of mazethresh_top

| port | direction | meaning |
|---|---|---|
| code0 to code7 | in | mission code, captured on the rising edge of clk |
| trial0 to trial7, convert | in | trial code from test_sar and its select |
| observe | in | 1 connects the pad to dac_out, 0 connects the pad to the comparator's inm |
| clk | in | 100 MHz |
| clk_cmp | in | comparator clock, high to evaluate |
| pad | inout | tester pin |
| out | out | dac_out, the slicer threshold |
| decision | out | 1 when dac_out is above the pad side |
| vdd, vss | supply | 1.08 V to 1.32 V |

### Ports of test_sar

| port | direction | meaning |
|---|---|---|
| clk, rst_n | in | 100 MHz clock, asynchronous reset released synchronously |
| mode[1:0] | in | 0 mission, 1 observe, 2 convert |
| start | in | begins a conversion in convert mode |
| calibrate | in | with start, holds the trial at 128 and counts CAL_DECISIONS decisions |
| decision | in | comparator output |
| trial[7:0], convert | out | trial code and its select, to dac_retimer |
| clk_cmp, observe | out | comparator clock and mux select |
| result[7:0], busy, done | out | transition code, the k with DAC(k) <= pad < DAC(k+1) |
| cal_ones[5:0] | out | decisions that read 1 in the last calibration |
| clipped | out | the search ended at code 0 or 255 |

A bit takes six cycles, four of them with clk_cmp high (EVAL_CYCLES), and a conversion takes 48 cycles from the first trial. After reset and between searches the trial rests at 128, the first trial of every search, because a step of up to 128 codes does not settle in the one period that the first trial gets. The comparator offset is removed as a voltage, not as a code. With the DAC held at 128 by a calibration, the tester searches the pad level at which the decisions flip, takes the offset as DAC(128), read at the pad in observe mode, minus that level, and forces every later level less the offset. Subtracting a whole-code offset from the result would compare the pad with DAC(k + offset) instead of DAC(k), so the ladder's DNL over that span would enter the result. CAL_DECISIONS (32) averages the comparator noise, which a .noise estimate puts at 0.09 to 0.24 LSB per decision, and the tester converts each level three times and takes the median code.

## Benches

| bench | circuit | CPU a run in CI |
|---|---|---|
| linearity | dac_driver and dac_ladder with the load, one DC sweep of 256 codes, each code from the one before | 17 s |
| settling | mazethresh_top, every binary-to-unary carry up and back from 31 to 224, each code held 20 ns | 267 s |
| function | mazethresh_top, 20 codes held two cycles each | 114 s |
| power | mazethresh_top, 0 to 255 at 100 MHz in steps of 17 codes, comparator idle | 61 s |
| testmode | mazethresh_top with test_sar in d_cosim: observe pass, then calibration and five conversions (4 LSB above code 255, which must end clipped, then 127 + 0.98) | 933 s |
| comparator | test_mux and cmp_strongarm at both window ends, 0.25 LSB | 10 s |
| cmp_offset | test_mux and cmp_strongarm, offset bisected at VDD/3 + 2 LSB, code 128 and 7/12 VDD - 2 LSB | 34 s a sample |
| ladder | dac_ladder alone, gates from kit cells, codes 0 and 255 | 8 s |
| ladder_linearity | dac_ladder alone, gates from kit cells, one DC sweep of 256 codes | 123 s |
| width_bias | command: dac_ladder alone with every rppd as drawn, 20 nm wider and 20 nm narrower, codes 0, 255 and both sides of every carry | 41 s |
| model | command: dac_driver and dac_ladder swept over every code and each leg alone, then the compiled model over every code | 13 s |
| logic | command: the model at tt, then test_sar in Icarus against it and comparator models, 3878 checks | 5 s |
| reset | command: test_sar in Icarus with reset held and released, unknown and random inputs | 1 s |
| observe_gate | dac_driver, dac_ladder and test_mux in observe mode, gate resistance at 17 codes from one DC sweep | 33 s |
| retimer_hold | dac_retimer loaded by dac_driver, hold and setup of trial and convert bisected at its clk pin | 865 s, at fast only |
| flow | command: the stock flow of test_sar on 2 cores, then OpenSTA at slow and fast on its routed result | not sampled (build/flow) |
| pair_static | signoff/pair.toml: both channels of mazethresh_pair from their retimer outputs on, one DC sweep over every t by the code map and the equal codes 0, 127 and 255 | 79 s |
| pair_steps | signoff/pair.toml: mazethresh_pair, ten idle periods, four full-window steps of one channel, the code map upward through every carry and the opposite carry, each step held one period | 453 s |
| pair_supply | signoff/pair.toml: mazethresh_pair, both channels ramping 17 codes a clock, p up and n down | 166 s, at tt only |
| gate_delay | mazethresh_top from the clock buffer to every gate line, codes that switch each line with its neighbours both ways; no row, so `signoff run` leaves it out | about 180 s a corner, outside CI |

Inputs come through the kit's standard-cell buffers, the clock through a kit buffer, and the tester drives the pad through 50 Ohm into 1 pF. Every deck saves only the nodes it reads, and the configurations use ngspice's KLU solver. The times are each bench's mean CPU time a run in the run of ee3d12d above, sampled by scripts/cpu_watch.py (doc/ci_budget.md). The ladder benches of signoff/ladder.toml simulate the extraction with wire resistance, the others the capacitance-only one. The testmode bench builds test_sar with CAL_DECISIONS = 8 and moves the pad between the decisions of one calibration, because transistor transients carry no noise. Its convert pass relaxes ngspice's truncation test while only the clock tree and flip-flops move, and keeps it tight through every edge that ends a bit and until the comparator has decided, because a relaxed test there moved results by up to 13 codes.

## Documents

doc/datasheet.md is the datasheet. doc/design_review.rst holds the findings of the design reviews and the test that covers each, doc/ci_budget.md each bench's CPU time in the last CI run, doc/records/ the records of the make targets run outside CI, doc/sizing.md the device tables that the circuits are sized from, with the clock to gate and the supply-feed record, doc/crossings.md the figures of every block at the crossings, and doc/notes/ one note for each design failure met, with its cause and fix. doc/dac_ladder_layout.png is made from the drawn GDS by `make layout-png`.
