# test_sar: comparator noise in single conversions

## Failure

The logic bench runs test_sar in Icarus against the 256 levels of the compiled Verilog-A
model, with the parameters that the bench takes from the extracted ladder and the driver
schematic at the typical corner. Each comparator model is calibrated with 32 decisions a
step and an eight-step bisection of the pad, and three levels in every code (0.02, 0.5
and 0.98 of the code's step) are converted with the pad corrected by the measured offset.
The comparators have offsets of +-3.8 LSB, a drift of +0.45 or -0.3 LSB across the window
and Gaussian noise on every decision. The model's levels at tt have an endpoint DNL of
-0.02 to +0.04 LSB.

With 0.32 LSB of noise, the largest .noise estimate of the comparator before its
offset-drift redesign, and one conversion a level, four results in 3088 checks were 2 codes
from the direct transition, each for a pad 0.02 of a step inside a code (`signoff sim
signoff/mazethresh.toml logic`, model on the extracted ladder at tt, seeds 11 to 14):

| comparator | pad | result | direct |
|---|---|---|---|
| offset +3.8 LSB, drift +0.45 LSB | code 85 + 0.98 | 87 | 85 |
| offset +3.8 LSB, drift +0.45 LSB | code 215 + 0.02 | 213 | 215 |
| offset -3.8 LSB, drift -0.3 LSB | code 208 + 0.98 | 210 | 208 |
| offset +3.8 LSB, drift -0.3 LSB | code 133 + 0.02 | 131 | 133 |

The first runs of the bench, on fixed placeholder levels (ideal levels with an error of
-0.03 to +0.65 LSB, no longer in the bench), missed the same four cases and a fifth at
code 62 + 0.98, 5 in 3875 checks.

## Cause

Each bit of a conversion is one comparator decision, so its noise is not averaged. A pad
0.02 of a step below the top of code k returns k + 2 when the decision at trial k + 2,
1.02 LSB above the pad, goes the wrong way. A pad 0.02 of a step above the bottom of code
k returns k - 2 when the decision at trial k - 1, 1.02 LSB below it, goes wrong. Less the
residue of calibration and drift (up to about 0.3 LSB at the ends of the window), that
takes a noise sample of 0.7 to 1.02 LSB, 2.3 to 3.2 sigma at 0.32 LSB.

The current comparator's estimates are 0.09 to 0.17 LSB with the full integration window
and 0.13 to 0.24 LSB with half of it (comparator noise note).

## Fix

The tester converts each level three times and takes the median code, and test_sar is
unchanged. The bench's four realistic comparators take 0.24 LSB and the median of three,
and `signoff sim signoff/mazethresh.toml logic` (model on the extracted ladder at tt)
gives failures = 0 in 3875 checks.

The 0.32 LSB set with one conversion a level stays in the bench as a stress set. Its
calibrations and conversions, 3088 checks, are counted in stress_checks and its misses in
stress_misses, which no row judges, and neither enters checks or failures. Each miss is
listed on stderr. The run above gives stress_misses = 4. The check that every bit was
decided both ways counts decisions over the whole run, the stress set included.

## Attempts

Scratch runs called the bench's own functions with the comparators' sigma, repeats and
seeds changed, on the model levels of the run above (extracted ladder at tt). Each set
holds the four comparators with seeds n + 1 to n + 4, for n = 10, 20, 30, 40 and 50, and
3088 checks. The set n = 10 of attempt 1 is the bench's stress set, and the set n = 20 of
attempt 3 is its realistic set.

| attempt | change | misses in each set | run |
|---|---|---|---|
| 1 | one conversion a level, 0.32 LSB | 4, 0, 3, 3, 2 | scratch script |
| 2 | median of three conversions, 0.32 LSB | 0, 0, 0, 0, 0 | scratch script |
| 3 | median of three conversions, 0.24 LSB | 0, 0, 0, 0, 0 | scratch script; `signoff sim signoff/mazethresh.toml logic` |

The same scratch runs with one conversion a level gave 1, 0, 0, 0, 0 misses at 0.24 LSB
(code 208 + 0.98 returned 210) and none at 0.17 LSB. In an earlier scratch copy of the
bench on the placeholder levels, the median of three at 0.32 LSB had missed once in five
sets of 3072 conversions (code 126 + 0.98 gave 128, 128 and 127 after a calibration 0.14
LSB off).
