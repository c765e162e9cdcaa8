# cmp_strongarm: offset drift across the window under mismatch

## Failure

With fixed-seed mismatch in every block, the test mode missed its 1 LSB limit although
the offset was removed at mid-window. With the first comparator (latch devices 2 um and
1 um at l = 0.13 um), `signoff sim signoff/mazethresh.toml testmode --corner tt
--samples 2` (schematic) gave an offset of -1.10 mV and results of 10, 127, 161 and 245
for direct transitions of 12, 127, 160 and 243 in sample 1 (2 LSB), and 1 LSB in sample 2
with an offset of 3.75 mV. The same run at slow_cold gave 2 and 3 LSB.

The comparator alone shows it more plainly. The cmp_offset bench bisects the offset of one
comparator, with inm behind test_mux and inp behind the dac_out network of the comparator
bench, at VDD/3 + 2 LSB, code 128 and 7/12 VDD - 2 LSB. With the tail switch of 24 um,
`signoff sim signoff/mazethresh.toml cmp_offset --corner tt --samples 16` (schematic) gave
an offset sigma of 4.97, 2.93 and 2.01 LSB at the three levels, and a drift from
mid-window of 0.36 to 5.13 LSB, over 0.5 LSB in 14 of 16 samples (worst sample 7).

## Cause

The wide tail switch pulled the tail close to VDD, so the pair ran from strong inversion
at the bottom of the window into weak inversion at the top. The offset from current-factor
mismatch in the pair, and the latch offset referred to the input through the pair's gain,
both changed with that operating point, while calibration removes only their value at
mid-window.

A current-limiting tail (3 um, l = 1 um, gate on clkb) removed most of it. What was left
was split by a scratch analysis on the schematic at tt: the cmp_offset deck without
mismatch, with one device of a matched pair moved by one sigma of the kit's mismatch model
(a threshold shift through a source in series with its gate, or a width 1 % larger for the
current factor), one run each. The table gives the change of the offset from mid-window to
the bottom and to the top of the window.

| design | pair current factor | latch pmos threshold | latch nmos threshold | sum of squares |
|---|---|---|---|---|
| tail 3 um, l = 1 um, pair 8 um | +0.01, -0.05 LSB | -0.28, +0.08 LSB | -0.20, +0.22 LSB | 0.35, 0.24 LSB |
| tail 3 um, l = 1 um, pair 32 um | -0.01, 0.00 LSB | -0.14, +0.05 LSB | -0.08, +0.08 LSB | 0.16, 0.09 LSB |
| tail 3 um, l = 2 um, pair 32 um | -0.01, 0.00 LSB | -0.09, +0.03 LSB | -0.03, +0.05 LSB | 0.10, 0.06 LSB |

A threshold step on one pair device moved the offset by the same amount at all three
levels. The latch was the larger share, and more latch area did not help: with the 8 um
pair, latch devices of twice the width, or of twice the width and twice the length, gave
0.31 and 0.42 LSB in the sum of squares towards the bottom of the window, against 0.35 LSB,
because the drift per millivolt grew about as fast as the spread fell. A wide pair behind a longer tail raises the pair's gain and keeps it nearly
constant across the window, which shrinks the latch's share.

## Fix

The tail is a current-limiting device of 3 um at l = 2 um, still switched by clkb, and the
pair is 32 um at l = 0.35 um, four times its former area. The latch keeps 4 um and 2 um at
l = 0.26 um. test_mux's pad-to-inm gate was widened at the same time, so that the inm path
follows dac_out over the corners (see the test_mux corner-tracking note).

`signoff sim signoff/mazethresh.toml cmp_offset --corner tt --samples 16` (schematic) gives
an offset sigma of 0.87, 0.82 and 0.79 LSB at the three levels and a drift of 0.03 to
0.23 LSB, worst in sample 7 (offsets +2.12, +1.88 and +1.74 LSB). Without mismatch the
bench gives a drift of at most 0.05 LSB at tt, slow, fast and slow_cold (`--samples 0`).
The comparator bench decides 0.25 LSB at the top of the window in 15.7 ns at slow_cold,
against 10.7 ns before.

## Attempts

| attempt | change | figures | run (schematic) |
|---|---|---|---|
| first cut | latch 2 um and 1 um at l = 0.13 um | test mode 1 LSB nominal, 2 LSB in sample 1 (offset -1.10 mV), 1 LSB in sample 2 (3.75 mV) | testmode --corner tt --samples 2 |
| 1 | latch 4 um and 2 um at l = 0.26 um, four times the area | test mode 0 LSB nominal, 1 LSB in sample 1 (0.51 mV), 2 LSB in sample 2 (6.10 mV); drift 0.36 to 5.13 LSB, 14 of 16 over 0.5 LSB | testmode --corner tt --samples 2; cmp_offset --corner tt --samples 16 |
| 2 | as 1, input pair 16 um | dropped: the comparator bench read the bottom of the window with the wrong sign at tt | comparator --corner tt |
| 3 | as 1, tail 3 um at l = 1 um instead of the 24 um switch | drift 0.11 to 0.95 LSB, 3 of 16 over 0.5 LSB (sample 7); decide_high 14.8 ns at slow_cold | cmp_offset --corner tt --samples 16; comparator at four corners |
| 4 | as 3, tail l = 2 um, pair 32 um | drift 0.02 to 0.23 LSB (samples 3 and 7); decide_high 15.9 ns at slow_cold | cmp_offset --corner tt --samples 16; comparator at four corners |
| 5 | as 4, test_mux gate four times wider, far rppd section 170 Ohm | drift 0.03 to 0.23 LSB (sample 7); decide_high 15.7 ns at slow_cold | cmp_offset --corner tt --samples 16; comparator at four corners |

Attempt 5 is kept. Every run is `signoff sim signoff/mazethresh.toml BENCH` with the options
shown.
