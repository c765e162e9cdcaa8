# dac_ladder: DNL where Ron is high against rppd

## Failure

At ss, 1.08 V, 105 C with best-case rppd (ss_hot_bcs), the linearity bench gave a
systematic DNL of +0.224 to +0.231 LSB at every unary carry (32, 64, ... 224), and
0.523 LSB in sample 13 of 16 fixed seeds, against 0.5 LSB (schematic). At tt the same
carries stood at -0.040 LSB.

## Cause

The switch Ron is absorbed into the arms at the middle of its spread over the corners,
so at each corner a section's switches are off by some delta from the absorbed value.
A delta in both switches of a section pulls its level towards mid-supply and narrows
the v+ to v- swing of the leg by about 1.1e-4 of the swing per Ohm (arithmetic). The
binary legs had Ron scaled by 32/weight, so each lost as many LSB as a unary leg, and
the five of them lost about 4.5 times what a unary leg gains at a carry. At ss, 1.08 V
and 105 C a unary switch's Ron, scaled to best-case rppd, is 14 to 15 Ohm above the
absorbed value (the generator's own Ron table).

## Fix

The binary switches are scaled by the square root of the weight instead: Ron is
35·sqrt(32/weight) Ohm, from 198 Ohm in bit0 to 50 Ohm in bit4, and the termination is
sized as bit1. With equal Ron in every leg the carries overshoot the other way, and
the binary legs carry twice the switch charge of the square-root sizes.

The charge that a leg's switches put on dac_out is attenuated by 32/weight through the
binary ladder. Weighed that way, the binary legs together carry 0.54 of a unary leg's
switch charge, against 0.33 before and 0.97 with equal Ron. Their gate width is 172 um
a line in all, against 82 um before. The drivers were resized with them (see the gate
skew note of dac_driver). The larger switches and the 0.18 um NMOS of the leakage fix
first lengthened the major carry at the slow corner to 3.87 ns. Making the bottom node
of every v+ section up to 0.65 of its top drain's charge instead of the full charge
brought it back (table below).

| binary switch Ron | ss_hot_bcs carries | ss_hot_bcs DNL | tt DNL | ff_cold_wcs DNL |
|---|---|---|---|---|
| 35·32/weight (before) | +0.224 to +0.231 | 0.231 | 0.048 | |
| bits 2 to 4 at 35 Ohm | +0.057 to +0.064 | 0.141 | 0.039 | |
| 35 Ohm in every leg, termination as bit1 | -0.059 to -0.052 | 0.059 | 0.066 | |
| 35 Ohm in every leg and the termination | -0.028 to -0.021 | 0.041 | 0.063 | 0.075 |
| 35·sqrt(32/weight), 0.13 um NMOS | +0.065 to +0.068 | 0.071 | 0.030 | 0.038 |
| 35·sqrt(32/weight), 0.18 um NMOS (kept) | +0.074 to +0.081 | 0.081 | 0.038 | 0.028 |

All figures are DNL in LSB on the schematic, from the linearity deck run outside signoff at
each corner with the candidate ladder (carries read at 32, 64 and 128), except the
first and last rows. The first row is `signoff sim signoff/crossings.toml linearity
--corner ss_hot_bcs` and the whole signoff run at tt before the change, and the last is
`signoff sim signoff/crossings.toml linearity --corner ss_hot_bcs,ff_cold_wcs` and
`signoff sim signoff/mazethresh.toml linearity --corner tt`.

With the kept sizes, the worst DNL of 16 fixed seeds is 0.375 LSB at ss_hot_bcs and
0.334 LSB at tt, both in sample 13, and the worst INL 0.331 LSB (ss_hot_bcs, sample 13)
and 0.333 LSB (tt, sample 9) (`signoff sim signoff/crossings.toml linearity --corner
ss_hot_bcs --samples 16`, `signoff sim signoff/mazethresh.toml linearity --corner tt
--samples 16`, schematic). Every sample is monotonic. The tt figure was 0.264 LSB
before, because the carries now sit at +0.03 LSB at tt instead of -0.04 LSB, and
sample 13 adds to the positive side.

Settling at the slow corner, from the settling bench on the schematic:

| ladder | 127 to 128 | 128 to 127 | 31 to 32 | 32 to 31 | glitch |
|---|---|---|---|---|---|
| before | 1.56 ns | 2.67 ns | 3.26 ns | 2.23 ns | 4.13 pV s |
| new switches, v+ bottom at full charge balance | 2.33 ns | 3.87 ns | 3.00 ns | 2.93 ns | 5.91 pV s |
| new switches, v+ bottom at 0.65 (kept) | 1.68 ns | 1.34 ns | 3.27 ns | 2.31 ns | 3.03 pV s |

The v+ bottom node was scanned at the slow corner with the settling deck run outside signoff
on each candidate ladder (schematic):

| v+ bottom, share of the top's charge | 127 to 128 | 128 to 127 | 31 to 32 | 32 to 31 | glitch |
|---|---|---|---|---|---|
| 1 | 2.33 ns | 3.87 ns | 3.00 ns | 2.93 ns | 5.91 pV s |
| 0.85 | 1.39 ns | 3.39 ns | 3.14 ns | 1.76 ns | 4.33 pV s |
| 0.7 | 1.60 ns | 2.68 ns | 3.22 ns | 2.13 ns | 3.02 pV s |
| 0.65 | 1.68 ns | 1.33 ns | 3.24 ns | 2.29 ns | 3.06 pV s |
| 0.6 | 1.75 ns | 1.44 ns | 3.25 ns | 2.44 ns | 3.21 pV s |
| 0.5 | 1.88 ns | 1.77 ns | 3.26 ns | 2.68 ns | 3.52 pV s |
