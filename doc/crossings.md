# Crossings

The four signed-off corners (tt, slow, fast and slow_cold) pair slow devices with high
rppd and fast devices with low rppd. A die can also sit at the crossings of the
specification's ranges, where process, supply, temperature and the passives pull apart.
Each block's shortest bench was run once at these crossings, outside CI, with the
corners of signoff/crossings.toml:

| corner | MOS | supply | temperature | rppd and MIM | what it stresses |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 C | best case | off-switch leakage against the code-0 and full-scale levels |
| sf_hot_low | sf | 1.08 V | 105 C | typical | leakage with a leaky NMOS and a slow PMOS |
| fs_hot_low | fs | 1.08 V | 105 C | typical | leakage with a leaky PMOS and a slow NMOS |
| ss_hot_bcs | ss | 1.08 V | 105 C | best case | switch Ron high against low rppd |
| ff_cold_wcs | ff | 1.32 V | -40 C | worst case | switch Ron low against high rppd |
| sf_cold_low | sf | 1.08 V | -40 C | typical | charge balance of the switches, mux NMOS, comparator |
| fs_cold_low | fs | 1.08 V | -40 C | typical | charge balance of the switches, comparator PMOS pair |

slow and cold (ss, 1.08 V, -40 C, worst-case passives) is the signed-off corner
slow_cold, so its figures are in the README.

Every figure in the tables below is from the schematic of every block, run before the
first ladder was drawn, and none of them has been run again on the unit array. The commands
are `signoff sim signoff/crossings.toml BENCH --corner CORNERS`, and each section names the
bench. `make crossings` repeats them with the extracted ladder. Where a block missed a limit
at a crossing, the case was mended and is kept as a row of signoff/crossings.toml, which CI
runs with `signoff run`.

On the unit array, `signoff run signoff/crossings.toml` in CI (extracted ladder, other
blocks schematic) gave a code-0 error of +0.931 LSB at ff_hot_low, a full-scale error of
+0.537 LSB at sf_hot_low, and at ss_hot_bcs with 16 fixed seeds a worst DNL of 0.338 LSB
(sample 16) and a worst INL of 0.291 LSB (sample 10), every sample monotonic. The comparator
rows gave the same figures as the table below.

## dac_ladder: linearity

Static transfer of dac_driver and dac_ladder, limits as the specification's rows. Run
`linearity` with `--samples 0`.

| corner | code-0 error | full-scale error | DNL | INL | monotonic |
|---|---|---|---|---|---|
| ff_hot_low | +1.090 LSB | +0.546 LSB | 0.057 LSB | 0.056 LSB | yes |
| ss_hot_bcs | +0.460 LSB | -0.175 LSB | 0.081 LSB | 0.077 LSB | yes |
| ff_cold_wcs | -0.104 LSB | +0.276 LSB | 0.028 LSB | 0.051 LSB | yes |
| sf_cold_low | +0.055 LSB | +0.090 LSB | 0.035 LSB | 0.056 LSB | yes |
| fs_cold_low | -0.155 LSB | -0.229 LSB | 0.050 LSB | 0.090 LSB | yes |

With 16 fixed-seed mismatch samples at ss_hot_bcs (`linearity --corner ss_hot_bcs
--samples 16`) the worst DNL is 0.375 LSB and the worst INL 0.331 LSB, both in
sample 13, and every sample is monotonic.

Two cases missed or nearly missed before the ladder was mended, and both are rows of
signoff/crossings.toml now. At ss_hot_bcs the systematic DNL was +0.231 LSB at every
unary carry and the worst of 16 samples 0.523 LSB (rows dnl_ron_crossing,
inl_ron_crossing and monotonic_ron_crossing). At ff_hot_low the code-0 error was
+1.45 LSB and the full-scale error +1.02 LSB (rows code0_error_hot_low and
fullscale_error_hot_low, which also run at sf_hot_low and fs_hot_low). The ladder's
notes on the Ron spread and on leakage give the cause, the fix and the budget.

## dac_driver: settling

The settling bench runs mazethresh_top from the clock buffer to the slicer load. Run
`settling`. Settling is to 0.5 LSB from the retimer's clock edge, and the glitch impulse
is the worse direction of the major carry.

| corner | 127 to 128 | 128 to 127 | 31 to 32 | 32 to 31 | glitch |
|---|---|---|---|---|---|
| ff_hot_low | 1.50 ns | 1.00 ns | 2.78 ns | 2.10 ns | 2.25 pV s |
| sf_hot_low | 1.38 ns | 1.06 ns | 2.95 ns | 2.09 ns | 2.19 pV s |
| fs_hot_low | 1.66 ns | 1.21 ns | 3.09 ns | 2.29 ns | 2.70 pV s |
| ss_hot_bcs | 2.59 ns | 1.69 ns | 3.21 ns | 2.54 ns | 4.77 pV s |
| ff_cold_wcs | 2.27 ns | 2.60 ns | 2.40 ns | 1.50 ns | 3.45 pV s |
| sf_cold_low | 2.17 ns | 1.41 ns | 3.13 ns | 2.35 ns | 4.54 pV s |
| fs_cold_low | 1.99 ns | 1.31 ns | 3.10 ns | 2.25 ns | 3.69 pV s |

Every major carry settles within the 5 ns limit and within the 3 ns stretch row, and
the glitch stays under the 5 pV s stretch row. No row was added.

## dac_retimer: function

The function bench clocks 20 codes through mazethresh_top and reads each level at the
end of its second cycle. Run `function`.

| corner | level error, peak |
|---|---|
| ff_hot_low | 1.092 LSB |
| sf_hot_low | 0.906 LSB |
| fs_hot_low | 0.325 LSB |
| ss_hot_bcs | 0.460 LSB |
| ff_cold_wcs | 0.276 LSB |
| sf_cold_low | 0.101 LSB |
| fs_cold_low | 0.280 LSB |

Every level is within the 3 LSB limit. The largest errors are the ladder's code-0 and
full-scale errors hot at low supply, which the linearity rows above hold. No row was
added.

## test_mux and cmp_strongarm: comparator

The comparator bench decides 0.25 LSB at both ends of the window, with inm behind
test_mux from the tester and inp behind a network that follows dac_out. Run
`comparator`. The limit is 30 ns, and the decision must hold through reset.

| corner | decision, bottom | decision, top | held |
|---|---|---|---|
| ff_hot_low | 3.94 ns | 5.68 ns | yes |
| ss_hot_bcs | 5.53 ns | 8.87 ns | yes |
| ff_cold_wcs | 2.37 ns | 3.90 ns | yes |
| sf_cold_low | 4.15 ns | 7.89 ns | yes |
| fs_cold_low | 4.22 ns | 11.09 ns | yes |

The first comparator read +0.25 LSB at the bottom of the window with the wrong sign at
the fast corner, so the rows comparator_decide_low_crossing,
comparator_decide_high_crossing and comparator_held_crossing now hold the repaired
comparator at these five corners. The comparator's notes on offset drift and the mux's
note on corner tracking give the cause and the fix.
