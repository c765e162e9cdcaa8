# test_mux: inm path tracking dac_out over the corners

## Failure

The comparator bench at fast read a +0.25 LSB input at the bottom of the window with the
wrong sign (`signoff sim signoff/mazethresh.toml comparator --corner fast`, schematic,
with the comparator before its offset-drift redesign). The nominal offset then depends on
the corner, and the part that moves across the window is not removed by the calibration at
mid-window.

## Cause

dac_out's source resistance is R/4 of rppd, so it follows the rppd corner. The pad-to-inm
path was 338 Ohm of rppd plus the transmission gate, whose resistance moved from 50 to
290 Ohm over the corners and across the window. The comparator kicks both inputs by the
same common-mode charge, and each input recovers through its own source resistance, so a
difference between the two becomes a differential error at the decision.

## Fix

The gate is four times wider (nmos 96 um at l = 0.5 um, pmos 192 um), and the far rppd
section grew from 2.47 um to 4.95 um (about 170 Ohm), so that rppd carries nearly all of
the path. Its enable buffers were widened with it, and the nor that drives them pulls down
harder, which keeps the break-before-make dead time: 0.28 to 0.68 ns from the inm gate's
enable falling to the dac gate's enable rising (50 % points), against 0.22 to 0.54 ns
before, at tt, slow, fast and slow_cold (scratch transient of test_mux alone, schematic).

The DC resistances below come from an operating-point run of the schematic at each corner,
1 uA into inm with the pad forced at VDD/3, mid-window and 7/12 VDD. The inm path includes
the tester's 50 Ohm. The dac_out column is the three rppd sections that stand for dac_out
in the comparator and cmp_offset benches, which follow R/4 of the ladder.

| corner | dac_out | inm path, before | inm path, now | gate, now | ratio, now |
|---|---|---|---|---|---|
| tt | 498 Ohm | 479 to 502 Ohm | 491 to 496 Ohm | 23 to 29 Ohm | 0.986 to 0.997 |
| slow | 548 Ohm | 591 to 652 Ohm | 553 to 568 Ohm | 43 to 58 Ohm | 1.009 to 1.037 |
| fast | 451 Ohm | 408 to 422 Ohm | 441 to 445 Ohm | 13 to 17 Ohm | 0.977 to 0.986 |
| slow_cold | 541 Ohm | 554 to 697 Ohm | 539 to 574 Ohm | 34 to 70 Ohm | 0.995 to 1.061 |

The ratio of the inm path to dac_out was 0.90 to 1.29 before. With the redesigned
comparator, the cmp_offset bench without mismatch (`signoff sim signoff/mazethresh.toml
cmp_offset --corner tt,slow,fast,slow_cold --samples 0`, schematic) gives offsets within
+-0.04 LSB and a drift of at most 0.05 LSB at every corner, against up to 0.15 LSB of
offset and 0.14 LSB of drift (slow_cold) with the former gate.

The AC impedance at mid-window, from a scratch AC run of the schematic with the tester
on the pad and the off dac gate on dac_out, still follows the dac_out sections. The
table gives the magnitude of dac_out's impedance against that of inm.

| corner | 20 MHz | 105 MHz | 1.1 GHz | 3.6 GHz | 12 GHz |
|---|---|---|---|---|---|
| tt | 494, 493 Ohm | 430, 427 Ohm | 196, 198 Ohm | 109, 111 Ohm | 51, 52 Ohm |
| slow | 542, 561 Ohm | 450, 452 Ohm | 203, 204 Ohm | 106, 107 Ohm | 50, 52 Ohm |
| fast | 449, 441 Ohm | 407, 400 Ohm | 189, 191 Ohm | 113, 115 Ohm | 52, 53 Ohm |
| slow_cold | 536, 567 Ohm | 446, 452 Ohm | 202, 203 Ohm | 106, 107 Ohm | 50, 51 Ohm |

The phases agree within 0.04 rad at every point. With the former gate, inm read 678 Ohm at
20 MHz at slow_cold and 415 Ohm at fast.
