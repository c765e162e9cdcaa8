# mazethresh datasheet

mazethresh is an 8-bit voltage DAC that sets the slicer threshold of an optical-link receive lane in IHP SG13G2. Its 256 levels span a window from VDD/3 to 7/12 VDD (0.400 V to 0.700 V at 1.2 V) in steps of VDD/1020, and every level is a ratio of the supply. The output drives the slicer preamp's input directly, with no buffer. Bits 7:5 are thermometer coded, so each of the seven binary-to-unary boundaries (31/32 to 223/224) is a major carry that flips the five binary legs and one unary leg, and a code applied at the rising clock edge settles within 5 ns after any of them, in either direction, at every corner.

The core is an asymmetric subranging R-2R ladder (Cox, Noren and Bhattacharya, Asymmetrical Subranging R2R DAC in ULP, sections 4 and 5). Each leg switches one of two mutually exclusive dividers onto its node, one at v+ and one at v-, each with a parallel resistance of 2R = 4 kOhm. Bits 7:5 drive seven unary legs on the output, and bits 4:0 a five-leg binary ladder behind it. A retiming latch with a thermometer decoder and matched inverter drivers applies all twelve legs on one clock edge. For production test, a transmission-gate mux connects the pad to the output or to a PMOS-input StrongARM comparator, and the test logic test_sar runs a successive-approximation search against a level forced on the pad.

## Block diagram

```
                  clk
                   |
 code[7:0] --->+-----------+ 12 q, qb +-----------+ 12 b, bb +------------+  out
 trial[7:0] -->| retimer,  |--------->| drivers   |--------->| R-2R       |--+--> slicer
 convert ----->| decoder   |          +-----------+          | ladder     |  |
               +-----------+                                 +------------+  |
                   ^                                                         |
 rst_n, mode,  +-----------+ clk_cmp +------------+ inp                      |
 start, ------>| test_sar  |-------->| comparator |<-------------------------+
 calibrate     |  (logic)  |<--------|            |<---+ inm                 |
               +-----------+ decision+------------+    |                     |
                   | observe                      +----------+               |
                   +----------------------------->| test mux |<--------------+
                                          pad <-->|          |
                                                  +----------+
```

## Pins

The analog macro is mazethresh_top (circuits/mazethresh_top.spice). test_sar (rtl/test_sar.sv) is synthesised with the lane's logic and connects to it as the table below shows.

| pin | direction | function |
|---|---|---|
| code0 to code7 | in | mission code, taken on the rising edge of clk while convert is low |
| trial0 to trial7 | in | trial code from test_sar, taken while convert is high |
| convert | in | selects trial instead of code |
| clk | in | 100 MHz, the rising edge applies the code |
| clk_cmp | in | comparator clock, high to evaluate, low to reset |
| observe | in | 1 connects the pad to out, 0 connects the pad to the comparator |
| pad | inout | tester pin |
| out | out | the threshold level, into the slicer preamp's 60 fF |
| decision | out | 1 when out is above the pad side, held through the comparator's reset |
| vdd, vss | supply | |

| test_sar port | direction | function |
|---|---|---|
| clk, rst_n | in | 100 MHz clock, asynchronous reset released on the second clock edge |
| mode[1:0] | in | 0 mission, 1 observe, 2 convert |
| start | in | a rising edge begins a conversion or calibration in convert mode |
| calibrate | in | with start, the trial is held at 128 for CAL_DECISIONS decisions |
| decision | in | from the comparator |
| trial[7:0], convert, clk_cmp, observe | out | to mazethresh_top |
| result[7:0] | out | the code k with DAC(k) <= pad < DAC(k + 1) |
| busy, done | out | a search or calibration runs, the last one has finished |
| cal_ones[5:0] | out | decisions that read 1 in the last calibration |
| clipped | out | the search ended at code 0 or 255 |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| supply vdd | 1.08 V | 1.2 V | 1.32 V |
| junction temperature | -40 C | 25 C | 105 C |
| clock | | 100 MHz | |
| load on out | | 60 fF slicer input, about 20 fF of wiring | |
| tester pin on pad, observe mode | | 50 pF | |
| supply source | | vdd and vss held at the macro's pins (ideal sources in every bench of the single channel) | |

The macro holds no decoupling of its own. Fed through 2 Ohm a rail with none at the macro, the carries fail the settling row: each leaves the 0.5 LSB band last at the falling clock edge 15 ns after its capturing edge (`make settling-feed` at slow, drawn ladder's capacitance-only extraction, other blocks schematic).

## Transfer

| quantity | value |
|---|---|
| code 0 | VDD/3 |
| code 255 | 7/12 VDD |
| LSB | VDD/1020 (1.1765 mV at 1.2 V) |
| level of code k | VDD/3 + k VDD/1020 |
| source resistance at out | R/4, 448 to 556 Ohm over the corners (model bench) |
| supply current | 1.126 mA at tt with codes ramping at 100 MHz, 17 codes a clock |

Errors are untrimmed, and INL and DNL are taken against the endpoint line.

## Electrical characteristics

The corners are tt (tt, 1.2 V, 25 C), slow (ss, 1.08 V, 105 C, worst-case passives), fast (ff, 1.32 V, -40 C, best-case passives) and slow_cold (ss, 1.08 V, -40 C, worst-case passives). The view column says whether a figure comes from the extracted layout of the ladder (every other block on its schematic, with junction areas and estimated wire loads), from the schematic alone, or from the model. Unless the run column says otherwise, the figures come from `signoff run signoff/mazethresh.toml` in CI, and mismatch rows use 16 fixed seeds at tt.

| characteristic | limit | tt | slow | fast | slow_cold | view | run |
|---|---|---|---|---|---|---|---|
| code-0 error, ladder alone | within +-2 LSB | +0.053 LSB | +0.297 | +0.070 | -0.122 | extracted with wire resistance | ladder.toml |
| full-scale error, ladder alone | within +-2 LSB | -0.192 LSB | -0.272 | +0.021 | -0.418 | extracted with wire resistance | ladder.toml |
| DNL, ladder alone | within +-0.5 LSB | 0.116 LSB | 0.125 | 0.140 | 0.110 | extracted with wire resistance | ladder.toml |
| INL, ladder alone | within +-1 LSB | 0.122 LSB | 0.113 | 0.128 | 0.123 | extracted with wire resistance | ladder.toml |
| code-0 error | within +-2 LSB | -0.152 LSB | +0.113 | -0.159 | -0.311 | extracted ladder | mazethresh.toml |
| full-scale error | within +-2 LSB | -0.028 LSB | -0.126 | +0.206 | -0.267 | extracted ladder | mazethresh.toml |
| DNL | within +-0.5 LSB | 0.008 LSB | 0.019 | 0.026 | 0.004 | extracted ladder | mazethresh.toml |
| DNL, mismatch | within +-0.5 LSB | 0.313 LSB | | | | extracted ladder | mazethresh.toml |
| INL | within +-1 LSB | 0.013 LSB | 0.020 | 0.025 | 0.035 | extracted ladder | mazethresh.toml |
| INL, mismatch | within +-1 LSB | 0.294 LSB | | | | extracted ladder | mazethresh.toml |
| monotonic, with mismatch | every code | yes | yes | yes | yes | extracted ladder | mazethresh.toml |
| settling 127 to 128, to 0.5 LSB from the clock edge | at most 5 ns | 1.44 ns | 2.64 | 2.36 | 2.10 | extracted ladder | mazethresh.toml |
| settling 128 to 127 | at most 5 ns | 1.88 ns | 2.78 | 1.33 | 2.92 | extracted ladder | mazethresh.toml |
| settling, worse direction (stretch) | at most 3 ns | 1.88 ns | 2.78 | 2.36 | 2.92 | extracted ladder | mazethresh.toml |
| major-carry glitch impulse, 127/128 (stretch) | at most 5 pV s | 3.75 pV s | 5.88 | 3.56 | 5.16 | extracted ladder | mazethresh.toml |
| settling, worst of every carry both ways | at most 5 ns | 4.13 ns | 4.61 | 3.70 | 4.55 | extracted ladder | mazethresh.toml |
| settling, worst of every carry, 4 mismatch samples | at most 5 ns | | 4.72 ns | | | extracted ladder | mazethresh.toml |
| glitch impulse, worst of every carry (stretch) | at most 5 pV s | 10.16 pV s | 12.05 | 11.09 | 11.56 | extracted ladder | mazethresh.toml |
| supply current, codes ramping at 100 MHz, 17 codes a clock, comparator idle | at most 1.5 mA | 1.126 mA | | | | extracted ladder | mazethresh.toml |
| clocked level error, 20 codes | at most 3 LSB | 0.152 LSB | 0.126 | 0.207 | 0.323 | extracted ladder | mazethresh.toml |
| test-mode transition code error, offset removed | within +-1 LSB | 0 LSB | 1 | 1 | 1 | extracted ladder | mazethresh.toml |
| test mode, two mismatch samples | within +-1 LSB | 0 and 1 LSB | | | | extracted ladder | mazethresh.toml |
| model INL against transistor INL, every code | at most 0.25 LSB | 0.011 LSB | 0.012 | 0.009 | 0.036 | model and extracted ladder | mazethresh.toml |
| comparator decision, 0.25 LSB at the bottom of the window | at most 30 ns | 3.53 ns | 5.49 | 2.36 | 5.13 | schematic | mazethresh.toml |
| comparator decision, 0.25 LSB at the top of the window | at most 30 ns | 5.95 ns | 8.85 | 3.89 | 15.69 | schematic | mazethresh.toml |
| comparator decision held through reset | held | yes | yes | yes | yes | schematic | mazethresh.toml |
| comparator offset drift across the window, mismatch | at most 0.5 LSB | 0.250 LSB | | | | schematic | mazethresh.toml |
| observe-mode wait, 50 pF pin | at most 3 us | 0.78 us | 1.47 | 0.46 | 2.86 | extracted ladder | mazethresh.toml |

The specification's settling stretch row is met. Its glitch stretch row is not at slow and slow_cold (5.88 and 5.16 pV s), since the drivers were resized so that every carry settles within 5 ns under mismatch (the driver's gate-lines note), and the glitch impulse of the other carries is not met either: their worst is 10.2 to 12.1 pV s over the corners, at 31 to 32 or 32 to 31, where the charge that the released sections return has its largest values of either sign. The extracted ladder alone also holds code 0 and full scale within 0.017 LSB, and the DNL at every carry within 0.0034 LSB, when every rppd is drawn 20 nm wider or narrower (ladder.toml).

### Settling of every carry

Each step starts from the code held 20 ns before it, and is measured from the rising clock edge at the retimer's clk pin. The first table gives its settling to 0.5 LSB and to 0.25 LSB, the second the largest excursion of its tail after the first 1.5 ns (positive beyond the final level in the step's direction) and its glitch impulse over the 20 ns after the edge. Both are typed out by scripts/settling_table.py from the settling bench's run folders of `signoff run signoff/mazethresh.toml` (extracted ladder, other blocks schematic).

| step | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| 31 to 32 | 4.13, 4.93 ns | 4.61, 5.53 ns | 3.70, 4.40 ns | 4.55, 5.44 ns |
| 32 to 31 | 3.55, 4.33 ns | 4.32, 5.19 ns | 3.00, 3.69 ns | 4.21, 5.06 ns |
| 63 to 64 | 3.97, 4.80 ns | 4.43, 5.40 ns | 3.58, 4.30 ns | 4.44, 5.38 ns |
| 64 to 63 | 3.26, 4.11 ns | 4.03, 4.97 ns | 2.75, 3.50 ns | 3.96, 4.88 ns |
| 95 to 96 | 3.57, 4.48 ns | 3.80, 4.89 ns | 3.33, 4.10 ns | 3.96, 4.98 ns |
| 96 to 95 | 2.83, 3.77 ns | 3.66, 4.68 ns | 2.32, 3.18 ns | 3.65, 4.64 ns |
| 127 to 128 | 1.44, 1.67 ns | 2.64, 3.17 ns | 2.36, 3.40 ns | 2.10, 2.51 ns |
| 128 to 127 | 1.88, 3.04 ns | 2.78, 4.02 ns | 1.33, 2.33 ns | 2.92, 4.09 ns |
| 159 to 160 | 0.96, 2.67 ns | 1.08, 1.74 ns | 2.30, 3.36 ns | 0.87, 3.57 ns |
| 160 to 159 | 0.75, 0.82 ns | 1.39, 1.78 ns | 0.64, 0.83 ns | 1.76, 2.72 ns |
| 191 to 192 | 2.06, 2.49 ns | 2.80, 3.47 ns | 1.36, 1.58 ns | 2.24, 2.75 ns |
| 192 to 191 | 1.93, 2.50 ns | 1.14, 2.42 ns | 1.70, 2.20 ns | 0.78, 0.98 ns |
| 223 to 224 | 3.00, 3.79 ns | 3.93, 4.93 ns | 2.11, 2.62 ns | 3.43, 4.34 ns |
| 224 to 223 | 2.39, 3.07 ns | 2.33, 3.00 ns | 2.12, 2.73 ns | 1.88, 2.62 ns |

| step | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| 31 to 32 | +3.30 LSB, 10.16 pV s | +2.84 LSB, 9.01 pV s | +3.34 LSB, 11.09 pV s | +3.10 LSB, 9.24 pV s |
| 32 to 31 | -3.24 LSB, 10.12 pV s | -5.47 LSB, 12.05 pV s | -2.17 LSB, 8.83 pV s | -5.28 LSB, 11.56 pV s |
| 63 to 64 | +2.66 LSB, 8.55 pV s | +2.57 LSB, 7.86 pV s | +2.73 LSB, 9.34 pV s | +2.99 LSB, 8.52 pV s |
| 64 to 63 | -2.20 LSB, 7.17 pV s | -3.74 LSB, 8.80 pV s | -1.53 LSB, 6.32 pV s | -3.74 LSB, 8.72 pV s |
| 95 to 96 | +1.60 LSB, 5.83 pV s | +1.31 LSB, 5.21 pV s | +1.88 LSB, 6.65 pV s | +1.82 LSB, 6.06 pV s |
| 96 to 95 | -1.43 LSB, 4.97 pV s | -2.71 LSB, 6.68 pV s | -0.96 LSB, 4.18 pV s | -2.80 LSB, 6.87 pV s |
| 127 to 128 | -0.43 LSB (graze), 3.75 pV s | -1.86 LSB, 5.88 pV s | +0.56 LSB (graze), 3.56 pV s | -1.16 LSB, 4.74 pV s |
| 128 to 127 | -0.80 LSB, 3.25 pV s | -1.94 LSB, 4.89 pV s | -0.40 LSB (graze), 2.44 pV s | -2.00 LSB, 5.16 pV s |
| 159 to 160 | +0.25 LSB, 2.41 pV s | -0.33 LSB, 2.24 pV s | +0.56 LSB (graze), 2.90 pV s | +0.31 LSB, 2.50 pV s |
| 160 to 159 | +0.12 LSB, 1.23 pV s | -0.42 LSB (graze), 1.81 pV s | +0.17 LSB, 1.35 pV s | -0.76 LSB, 2.53 pV s |
| 191 to 192 | -1.12 LSB, 4.15 pV s | -1.68 LSB, 4.86 pV s | -0.33 LSB, 3.28 pV s | -1.01 LSB, 3.19 pV s |
| 192 to 191 | +0.75 LSB, 2.82 pV s | +0.42 LSB (graze), 1.82 pV s | +0.65 LSB, 3.00 pV s | +0.18 LSB, 1.29 pV s |
| 223 to 224 | -2.24 LSB, 7.75 pV s | -3.18 LSB, 8.81 pV s | -1.23 LSB, 6.06 pV s | -2.40 LSB, 6.77 pV s |
| 224 to 223 | +1.19 LSB, 4.25 pV s | +0.87 LSB, 2.79 pV s | +1.03 LSB, 4.61 pV s | +0.53 LSB (graze), 2.03 pV s |

A tail marked graze comes within 0.1 LSB of the 0.5 LSB band, so a small change in it can move that step's settling figure by a large step. The grazing steps are 127 to 128 at tt and fast, 128 to 127 and 159 to 160 at fast, 160 to 159 and 192 to 191 at slow, and 224 to 223 at slow_cold. Each of them settles to 0.25 LSB within 3.40 ns, so a tail up to twice as large still leaves it inside 5 ns, and none is the slowest step of its corner.

With the 4 fixed mismatch samples of the row settle_every_carry_mismatch at slow, the worst carry takes 4.55 to 4.72 ns. On the kit's resistive extraction of the same GDS at slow (`make settling-rc`, doc/records/settling_slow_rc.txt), the worst carry takes 4.58 ns (32 to 31) against 4.61 ns (31 to 32) on the capacitance-only view that signs it off, 127 to 128 and back take 2.91 and 3.88 ns, and the major carry's glitch is 8.38 pV s. The resistive view therefore moves the major carry most, and keeps every carry within 5 ns.

Steps inside the binary section and short steps near the ends of the window were run once at slow on a scratch deck with the drivers before their resize, all within 4.42 ns, and not again with the drivers now in place.

The comparator's input-referred noise is 0.09 to 0.17 LSB a decision with its full integration window, and 0.13 to 0.24 LSB with half of it. These are estimates from .noise runs in the evaluation bias, because ngspice has no periodic noise analysis and its devices are silent in a transient.

The corners pair slow devices with high rppd and fast devices with low rppd. signoff/crossings.toml holds the crossings where they pull apart, and its worst figures are a code-0 error of +0.931 LSB (ff, 1.08 V, 105 C, best-case rppd), a full-scale error of +0.537 LSB (sf, 1.08 V, 105 C), and with 16 seeds at ss, 1.08 V, 105 C with best-case rppd a DNL of 0.338 LSB and an INL of 0.291 LSB, every sample monotonic (`signoff run signoff/crossings.toml`, extracted ladder).

## Curves

![transfer, INL and DNL](datasheet_transfer.png)

The transfer with its INL and DNL at tt and at slow_cold, the corner with the largest INL (extracted ladder, `make datasheet-plots`).

![slowest carry](datasheet_carry.png)

The slowest carry of every corner, 31 to 32 and back at slow (4.61 and 4.32 ns) (extracted ladder, `make datasheet-plots`).

![comparator offset](datasheet_offset.png)

The comparator's offset at the bottom, middle and top of the window, without mismatch at the four corners, and its change from mid-window in 16 fixed-seed samples at tt (schematic, `make datasheet-plots`).

## Test procedure

A tester measures the transfer without a precision source on the output. It reads a few levels in observe mode, removes the comparator's offset once, and then finds any transition code by a search against a level that it forces on the pad.

1. Hold rst_n low, release it, and set mode to 0. The code path is then the mission path, and test_sar draws only leakage.
2. Observe. Set mode to 1, so that observe connects the pad to out. Apply code 127, wait, read the pad with a high-impedance voltmeter, then do the same with code 128. The pad settles through the mux gate and the ladder's source resistance, so the wait after a full-window step to 0.5 LSB is ln(510) time constants. The table below is for a 50 pF pin, and the wait grows by 57 ns for every further pF at slow_cold.
3. Calibrate. Set mode to 2 and force the pad through the tester's source (50 Ohm or less). Raise start with calibrate high. test_sar holds the trial at 128 and takes CAL_DECISIONS (32) comparator decisions, each over four clock cycles, and cal_ones counts those that read 1, which means out was above the pad. Bisect the pad level on cal_ones against 16. Start 16 LSB either side of DAC(128) and halve the span eight times to 0.125 LSB. The flip level, where half of the decisions read 1, less DAC(128) from step 2 is the comparator's offset as seen at the pad.
4. Convert. Between searches the trial rests at code 128, the first trial of every search, so the first trial is always settled. To find the transition of a level V, force the pad at V plus that offset and raise start with calibrate low. When done rises, result holds the k with DAC(k) <= V < DAC(k + 1). Convert each level three times and take the median code, so that one noisy decision cannot move the result by 2 LSB. clipped means that the search ended at code 0 or 255, and then result is not a transition.

Start is synchronised over two clock cycles. A calibration takes 32 decisions of six cycles (1.92 us at 100 MHz), and a conversion takes 48 cycles (0.48 us).

| corner | pad-to-out gate, peak | gate and ladder | pad capacitance of the macro | time constant with 50 pF | wait to 0.5 LSB |
|---|---|---|---|---|---|
| tt | 1.97 kOhm | 2.47 kOhm | 363 fF | 124 ns | 0.78 us |
| slow | 4.12 kOhm | 4.68 kOhm | 305 fF | 235 ns | 1.47 us |
| fast | 1.02 kOhm | 1.47 kOhm | 467 fF | 74 ns | 0.46 us |
| slow_cold | 8.57 kOhm (code 224) | 9.12 kOhm | 331 fF | 459 ns | 2.86 us |

These figures are from `signoff sim signoff/mazethresh.toml observe_gate --corner tt,slow,fast,slow_cold` (extracted ladder, other blocks schematic), which drives ±1 uA into the pad at 17 codes across the window. The kit's bond-pad model is empty, so no bond-pad or ESD capacitance is included. A scratch transient of a full-window step on 50 pF, which the project does not keep, settled to 0.5 LSB in 2.46 us at slow_cold, so the single-pole wait is about 15 % pessimistic. A wait of 3 us serves every corner.

With the offset removed as a voltage, every result lies within 1 LSB of the direct transition while the comparator's drift across the window, its kickback and the settling residue stay under 0.5 LSB together. On the model, test mode over every transition code at the four corners, with the comparator's measured offset and drift without mismatch and in each of the 16 samples, and with its .noise estimate, gave no result more than 1 LSB from the direct transition (doc/records/testmode.md, `make records` on the model of the first drawn ladder, not run again on the unit array).

## Behavioural model

model/mazethresh_dac.va is a Verilog-A model for OpenVAF. Its output is

    out = vss + (vdd - vss) (vminus + share (vplus - vminus))

behind rout, where share is the sum of the weights of the legs that the code turns on. The code inputs are voltages with a threshold at half the supply and a tanh width of 2 % of the supply, and bits 7:5 are decoded into the seven unary legs by the same logic as the retimer's decoder. The model has no clock, so the code must be applied already retimed.

| parameter | meaning | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| vminus | code 0, share of the supply | 0.333184 | 0.333445 | 0.333178 | 0.333029 |
| vplus | code 0 plus 256/255 of the span, share of the supply | 0.584287 | 0.584189 | 0.584518 | 0.584052 |
| wb0 to wb4 | binary legs, share of vplus - vminus (ideal 1/256 to 16/256) | 0.003906 to 0.062493 | 0.003898 to 0.062498 | 0.003918 to 0.062507 | 0.003895 to 0.062466 |
| wu1 to wu7 | unary legs (ideal 32/256) | 0.124980 | 0.125027 | 0.124973 | 0.124948 |
| rout | source resistance at out | 499.5 Ohm | 556.1 | 447.6 | 544.1 |

The parameters are from the model bench's runs in the CI run of mazethresh.toml (extracted ladder and driver schematic, no mismatch), which `signoff sim signoff/mazethresh.toml model --corner tt,slow,fast,slow_cold` repeats. The model bench takes them from a DC sweep of the extracted ladder with the driver schematic at each corner: code 0, code 255, each leg alone and a 10 uA probe into out at code 128. It then runs the compiled model over all 256 codes and compares its INL with the transistors' INL at every code (the model row above). Each corner's parameter file is written to the bench's run folder as model_parameters.txt. The model follows a ladder whose legs each keep their resistance in both states. It does not follow a slip in which one leg's two sections switch together, and the planted fault driver_leg4_same_phase moves the model row to 3.7 LSB.

## Test logic

| figure | value | run |
|---|---|---|
| logic bench, failed checks | 0 of 3878 | signoff run signoff/mazethresh.toml |
| logic bench, one-conversion stress set at 0.32 LSB of noise (no row) | 4 of 3088 levels 2 codes off | signoff run signoff/mazethresh.toml |
| reset test, output bits unknown | 0 of 28 | signoff run signoff/mazethresh.toml |
| stock flow, router violations | 0 | signoff run signoff/mazethresh.toml |
| setup slack at slow and fast, 5 % derate | 2.990 ns, 4.067 ns | signoff run signoff/mazethresh.toml |
| hold slack at slow and fast, 5 % derate | 0.376 ns, 0.128 ns | signoff run signoff/mazethresh.toml |
| hold that dac_retimer asks of trial and convert at its clk pin | -0.054 ns at fast, -0.087 at tt, -0.149 at slow, -0.172 at slow_cold | signoff sim signoff/mazethresh.toml retimer_hold |
| setup that dac_retimer asks of trial and convert | 0.353 ns at fast, 0.543 at tt, 0.887 at slow, 0.915 at slow_cold | signoff sim signoff/mazethresh.toml retimer_hold |

The retimer's figures at tt, slow and slow_cold come from the bench before three of its control variables were renamed. The fast corner was run again on the committed deck and gave the same figures.

The logic bench runs test_sar in Icarus against the model's 256 levels at tt and a comparator model with offset, drift across the window and Gaussian noise. With an ideal comparator every code is checked exactly at mid-code and 0.02 LSB either side of each transition. Four calibrated comparators with offsets of ±3.8 LSB, drifts of 0.3 and 0.45 LSB and 0.24 LSB of noise then convert three levels in every code, three times each.

test_sar goes through the kit's stock OpenROAD flow (flow/run.py), and its routed result is timed by OpenSTA at the slow and fast Liberty corners, one at a time, with parasitics from OpenRCX moved 11 % towards the corner. trial and convert change just after the clock edge on which the retimer's master latch closes, so their hold and setup requirements come from transistor runs of the retimer (schematic) with 0.1 ns added for the clock wire between the two blocks. The constraints allow a hold of 0.05 ns and a setup of 1.05 ns.

## Pair for PAM4 eye levels

A PAM4 slicer compares its differential input with a differential threshold, so each of a lane's three thresholds comes from a pair of channels. mazethresh_pair (circuits/mazethresh_pair.spice) holds two channels, each of dac_retimer, dac_driver, dac_ladder, test_mux and cmp_strongarm as the single channel has them, with its own 60 fF slicer input, wire estimates, pad and comparator. Channel p drives the slicer's positive reference and channel n its negative one, so the threshold is

    t = v(outp) - v(outn) = (c_p - c_n) VDD/1020

from -255 to +255 LSB (-0.300 V to +0.300 V at 1.2 V) in steps of one LSB, and it stays a ratio of the supply. The two channels share clk, vdd and vss. A clock buffer in the pair drives both retimers, so that their clock current flows in the pair's decoupling rather than through the lane's feed. It takes 74 ps at fast to 140 ps at slow from clk to the retimers (a scratch run of the buffer and its load), which adds to the retimer's hold at clk (-0.05 ns at fast for the single channel), so codes must be held about 0.025 ns after the edge at clk, an estimate that no bench of the pair measures. The pair also carries 152 pF of thin-oxide nmos between vdd and vss (three devices of 1000 um by 4 um, about 12,000 um2 of gate).

| pin | direction | function |
|---|---|---|
| codep0 to codep7, coden0 to coden7 | in | mission codes of channel p and channel n, taken on the rising edge of clk |
| trialp0 to trialp7, trialn0 to trialn7, convertp, convertn | in | each channel's test-mode inputs, as trial and convert of the single channel |
| clk | in | 100 MHz, one pin for both channels, about 9 fF with its wire estimate |
| observep, observen, clk_cmpp, clk_cmpn | in | each channel's test mux select and comparator clock |
| padp, padn | inout | each channel's tester pin |
| outp, outn | out | the slicer's positive and negative references, 60 fF each |
| decisionp, decisionn | out | each channel's comparator decision |
| vdd, vss | supply | shared by both channels |

The test logic converts one channel at a time through that channel's pad and comparator. A shared pad would need a state of test_mux with both gates open, because the idle channel's inm network on the pad would push the observe-mode wait at slow_cold past 3 us.

### Code map

The code map is a rule of the lane's logic, not of the macro. For a threshold t,

| t | c_p | c_n |
|---|---|---|
| odd | (255 + t)/2 | (255 - t)/2 |
| even | (254 + t)/2 | (254 - t)/2 |

Raising t by one moves one channel by one code, p up from an even t and n down from an odd t, and the common mode alternates between codes 127.5 and 127, 0.5 LSB apart. t = -255 is p at 0 and n at 255, t = 0 is both at 127, and t = +255 is p at 255 and n at 0.

Near t = 0 both channels sit at their major carry. From t = -1 (127 and 128) to t = 0 channel n goes 128 to 127, and from t = 0 to t = +1 channel p goes 127 to 128, each a major carry of one channel while the other holds, so the centre eye's threshold steps settle as the single channel's major carry does, with the held channel's crosstalk added. A jump from t = -1 to t = +1 moves both channels through their major carries at once, in opposite directions, and the opposite-carry row gives its settling.

### Feed and stimulus

Every bench of the pair feeds vdd and vss each through 2 Ohm from a decoupled far end, the lane's grid, with the stimulus cells on the far end. The clock comes through a kit clock buffer with 0.1 ns edges, and each code changes 0.5 ns after the rising edge before the one that captures it, as it would from the lane's flip-flops on the same clock.

A full-window step of one channel draws about 3.4 pC at slow (doc/sizing.md, supply feed). With 152 pF, vdd comes at most 12 mV below its source at slow and 17 mV at fast over the step deck, static drop included, and the 4 Ohm loop of the feed refills a droop with 0.6 ns. More decoupling holds the droop lower but refills it slower, which raised the held channel's error 5 ns after a step (the pair's feed-kicks note). With both codes held, every clock edge moves both outputs the same way, by at most 0.43 to 0.55 LSB over the corners, through the clock pin's charge on the feed and the retimers' charge in the decoupling. The threshold v(outp) - v(outn) moves by at most 0.11 to 0.14 LSB over the same ten periods (read from the idle span of the same runs, no row). A supply pin of its own for the retimers and drivers would leave the ladders' rails with their static current alone, and is not provided.

### Electrical characteristics of the pair

The figures come from `signoff run signoff/pair.toml` (capacitance-only extraction of both ladders, other blocks schematic, on the 2 Ohm feed), and the mismatch rows use 16 fixed seeds at tt that draw both channels independently. INL and DNL are in LSB of one channel against the endpoint line of the differential transfer over every t. The step deck takes the code map upward through every carry once (t_c - 1 to t_c to t_c + 1 for t_c = 2k - 254 at the carry k/k+1), which steps channel n down through one carry and channel p up through another; the carry codes are symmetric about 127, and the two channels are one netlist twice, so the seven sweeps take every carry both ways on one channel or the other. Settling is measured on v(outp) - v(outn) from the rising clock edge at clk to 0.5 LSB, as for the single channel, and each step is held one period.

| characteristic | limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| differential DNL over every t | at most 0.5 LSB | 0.031 LSB | 0.037 | 0.052 | 0.027 |
| differential DNL, 16 mismatch samples | at most 0.5 LSB | worst 0.308 LSB (sample 11) | | | |
| differential INL over every t | at most 1 LSB | 0.051 LSB | 0.032 | 0.076 | 0.041 |
| differential INL, 16 mismatch samples | at most 1 LSB | worst 0.514 LSB (sample 14) | | | |
| monotonic, every t | every corner and sample | yes | yes | yes | yes |
| v(outp) - v(outn) at equal codes 0, 127 and 255, 16 mismatch samples | at most 1 LSB | worst 0.420 LSB (sample 4) | | | |
| common mode, largest deviation from its mean | at most 1 LSB | 0.253 LSB | 0.264 | 0.257 | 0.262 |
| settling, worst carry step of the code map, differential | at most 5 ns | 4.38 ns | 4.91 | 3.92 | 4.85 |
| settling, worst carry step, 4 mismatch samples (record outside CI, no row) | at most 5 ns | | worst 4.995 ns (sample 3) | | |
| glitch impulse, worst carry step (stretch) | at most 5 pV s | 11.87 pV s | 13.78 | 13.18 | 13.22 |
| opposite carry, t from -1 to +1 and back (stretch) | at most 5 ns | 2.07 ns | 3.61 | 1.26 | 3.27 |
| crosstalk, held channel 4.75 to 5.25 ns after the other's 0 to 255 step or back | at most 0.5 LSB | 0.184 LSB | 0.292 | 0.133 | 0.292 |
| held channel exactly 5 ns after that step (no row) | | 0.521 LSB | 0.493 | 0.597 | 0.505 |
| held channel's peak during that step (no row) | | 7.28 LSB | 6.19 | 7.33 | 6.15 |
| idle, either channel over ten clock periods, p at 0 and n at 255 (stretch) | at most 0.5 LSB | 0.499 LSB | 0.431 | 0.548 | 0.432 |
| supply current, both channels ramping 17 codes a clock at 100 MHz, p up and n down | at most 3.0 mA | 2.228 mA | | | |
| differential at t = +255 against +255 LSB (no row) | | -1.50 LSB | -1.66 | -1.55 | -1.39 |

The crosstalk row reads the held channel's mean over the 0.5 ns around 5 ns after the edge, because the clock's falling edge reaches the clock pin exactly 5 ns after the rising one and kicks both channels for about 40 ps. The instantaneous reading lands on that kick or beside it by a few picoseconds of buffer delay, and the table gives it too. The worst carry step is channel p's 31 to 32 at every corner, 88 ps inside the limit at slow. The step deck was run once more at slow with 4 fixed-seed mismatch samples drawn in both channels (`signoff sim signoff/pair.toml pair_steps --corner slow --samples 4`, outside CI, same views). The worst carry step was p 31 to 32 in every sample, at 4.886, 4.889, 4.995 and 4.864 ns, so sample 3 holds the limit by 5 ps. In the same samples the glitch took 10.83 to 14.37 pV s, the opposite carry 3.27 to 3.68 ns, the crosstalk 0.291 to 0.295 LSB and the idle kick 0.429 to 0.432 LSB. The pair's steps were not run on the resistive extraction. The single channel takes 4.61 ns for it on ideal rails from its own clock pin. In the pair the clock buffer adds 140 ps at slow, and on the feed the held channel at code 223 moves the other way by about 0.12 LSB at 5 ns. Both stretch rows that miss stand in signoff/pending. The glitch follows the single channel's every-carry glitch, and the idle kick is the clock edge's. The differential's ends lie 1.4 to 1.7 LSB inside ±255 LSB, since the feed's static drop and the channels' own end errors narrow the window, and the endpoint line takes that out of DNL and INL. The planted fault pair_channel_bit3_crossed, which feeds channel n's bit 3 from channel p's retimer, fails the DNL row.

![pair DNL and INL](datasheet_pair.png)

The differential DNL and INL over every t at the four corners and in the 16 mismatch samples at tt (`make pair-plot`, capacitance-only extraction of both ladders, other blocks schematic).

## Layout

| figure | value | run |
|---|---|---|
| dac_ladder | 376.5 um by 211.6 um (79,674 um2) | signoff run signoff/ladder.toml |
| DRC, LVS | no error, match | signoff run signoff/ladder.toml |
| centroid offset of every leg and of the binary section | within 0.001 um | `make layout-check` |

![dac_ladder layout](dac_ladder_layout.png)

Only the ladder and its switches are drawn. Every resistor is a string of one rppd unit (1.2 um by 9.05 um, 2 kOhm) with at most one trim segment of the same width, so an etch bias moves every arm alike. Every section is drawn as two equal halves in parallel at point images of each other in the array's two rows, with dummies at the ends of every column and row and substrate ties. The vdd and vss rails of each row are strapped on several metals and joined across the block on the top metals at every column gap. The other blocks are schematics.
