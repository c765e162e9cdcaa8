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

Every figure in the tables below comes from `make crossings` on the unit array with the
resized drivers: the drawn ladder's capacitance-only extraction, every other block on its
schematic. The make target runs `signoff sim signoff/crossings.toml linearity settling
function comparator` at the seven corners with `--samples 0`, and each section names the
bench. Where a block missed a limit at a crossing, the case was mended and is kept as a row
of signoff/crossings.toml, which CI runs with `signoff run`.

With 16 fixed seeds at ss_hot_bcs, `signoff run signoff/crossings.toml` in CI gives the
mismatch figures that the README quotes, every sample monotonic.

## dac_ladder: linearity

Static transfer of dac_driver and dac_ladder, limits as the specification's rows. Run
`linearity` with `--samples 0`.

| corner | code-0 error | full-scale error | DNL | INL | monotonic |
|---|---|---|---|---|---|
| ff_hot_low | +0.931 LSB | +0.501 LSB | 0.020 LSB | 0.050 LSB | yes |
| sf_hot_low | +0.740 LSB | +0.537 LSB | 0.012 LSB | 0.047 LSB | yes |
| fs_hot_low | -0.050 LSB | -0.380 LSB | 0.022 LSB | 0.019 LSB | yes |
| ss_hot_bcs | +0.301 LSB | -0.220 LSB | 0.037 LSB | 0.034 LSB | yes |
| ff_cold_wcs | -0.266 LSB | +0.227 LSB | 0.035 LSB | 0.031 LSB | yes |
| sf_cold_low | -0.102 LSB | +0.051 LSB | 0.010 LSB | 0.012 LSB | yes |
| fs_cold_low | -0.313 LSB | -0.268 LSB | 0.005 LSB | 0.041 LSB | yes |

Two cases missed or nearly missed before the ladder was mended, and both are rows of
signoff/crossings.toml now. At ss_hot_bcs the systematic DNL was +0.231 LSB at every
unary carry and the worst of 16 samples 0.523 LSB (rows dnl_ron_crossing,
inl_ron_crossing and monotonic_ron_crossing). At ff_hot_low the code-0 error was
+1.45 LSB and the full-scale error +1.02 LSB (rows code0_error_hot_low and
fullscale_error_hot_low, which also run at sf_hot_low and fs_hot_low). The ladder's
notes on the Ron spread and on leakage give the cause, the fix and the budget.

## dac_driver: settling

The settling bench runs mazethresh_top from the clock buffer to the slicer load through
every binary-to-unary carry both ways. Run `settling`. Settling is to 0.5 LSB from the
retimer's clock edge, and each glitch impulse is taken over the 20 ns after it.

| corner | 127 to 128 | 128 to 127 | worst of the 14 carry steps | major-carry glitch | worst carry glitch |
|---|---|---|---|---|---|
| ff_hot_low | 1.41 ns | 1.81 ns | 3.92 ns (31 to 32) | 3.54 pV s | 8.80 pV s (32 to 31) |
| sf_hot_low | 2.15 ns | 1.77 ns | 4.12 ns (31 to 32) | 4.46 pV s | 9.13 pV s (32 to 31) |
| fs_hot_low | 1.62 ns | 2.79 ns | 4.45 ns (31 to 32) | 4.49 pV s | 11.53 pV s (32 to 31) |
| ss_hot_bcs | 1.71 ns | 2.72 ns | 4.25 ns (31 to 32) | 5.26 pV s | 10.84 pV s (32 to 31) |
| ff_cold_wcs | 1.72 ns | 1.31 ns | 4.01 ns (31 to 32) | 3.22 pV s | 11.79 pV s (223 to 224) |
| sf_cold_low | 1.67 ns | 1.97 ns | 4.14 ns (31 to 32) | 3.89 pV s | 8.94 pV s (32 to 31) |
| fs_cold_low | 1.38 ns | 2.43 ns | 4.32 ns (31 to 32) | 4.02 pV s | 10.26 pV s (32 to 31) |

Every carry settles within the 5 ns limit at every crossing, and the major carry within
the 3 ns stretch row. The major carry's glitch exceeds the 5 pV s stretch row at
ss_hot_bcs (5.26 pV s), as it does at slow and slow_cold, and signoff/pending lists it.
No row was added.

## dac_retimer: function

The function bench clocks 20 codes through mazethresh_top and reads each level at the
end of its second cycle. Run `function`.

| corner | level error, peak |
|---|---|
| ff_hot_low | 0.932 LSB |
| sf_hot_low | 0.742 LSB |
| fs_hot_low | 0.379 LSB |
| ss_hot_bcs | 0.301 LSB |
| ff_cold_wcs | 0.266 LSB |
| sf_cold_low | 0.102 LSB |
| fs_cold_low | 0.329 LSB |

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
| sf_hot_low | 4.52 ns | 6.48 ns | yes |
| fs_hot_low | 4.71 ns | 7.48 ns | yes |
| ss_hot_bcs | 5.53 ns | 8.87 ns | yes |
| ff_cold_wcs | 2.37 ns | 3.90 ns | yes |
| sf_cold_low | 4.15 ns | 7.89 ns | yes |
| fs_cold_low | 4.22 ns | 11.09 ns | yes |

The first comparator read +0.25 LSB at the bottom of the window with the wrong sign at
the fast corner, so the rows comparator_decide_low_crossing,
comparator_decide_high_crossing and comparator_held_crossing now hold the repaired
comparator at the seven crossings. The comparator's notes on offset drift and the mux's
note on corner tracking give the cause and the fix.
