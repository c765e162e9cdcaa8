# cmp_strongarm: input-referred noise and calibration averaging

ngspice has no periodic noise analysis, and its devices are silent in a transient, so
the comparator noise is an estimate from a .noise run in the evaluation bias. The run
holds the cell's tail on and the drains of its input pair at 0.4 V, the middle of their
swing during integration, and takes the differential drain current as the output. The
input-referred density is then weighted by the integration window of the StrongARM,
|sin(pi f T)/(pi f T)|^2, from 1 kHz to 100 GHz. T is the decision time of the comparator
bench at that corner, and half of it gives the pessimistic column, since the latch takes
over before the decision is complete.

The table is for the current-limited tail (3 um, l = 2 um) and the 32 um pair, from a
scratch .noise deck of the schematic without mismatch, with T from `signoff sim
signoff/mazethresh.toml comparator --corner tt,slow,fast,slow_cold`.

| corner, common mode | T | density at 1 MHz | density at 3 GHz | sigma, window T | sigma, window T/2 |
|---|---|---|---|---|---|
| tt, 0.40 V | 3.5 ns | 15 nV/sqrt(Hz) | 6.9 nV/sqrt(Hz) | 0.12 LSB | 0.16 LSB |
| tt, 0.70 V | 6.0 ns | 18 nV/sqrt(Hz) | 7.3 nV/sqrt(Hz) | 0.12 LSB | 0.17 LSB |
| slow, 0.36 V | 5.5 ns | 21 nV/sqrt(Hz) | 8.1 nV/sqrt(Hz) | 0.16 LSB | 0.22 LSB |
| slow, 0.63 V | 8.8 ns | 27 nV/sqrt(Hz) | 8.1 nV/sqrt(Hz) | 0.17 LSB | 0.24 LSB |
| fast, 0.44 V | 2.4 ns | 11 nV/sqrt(Hz) | 5.7 nV/sqrt(Hz) | 0.09 LSB | 0.13 LSB |
| fast, 0.77 V | 3.9 ns | 13 nV/sqrt(Hz) | 6.2 nV/sqrt(Hz) | 0.09 LSB | 0.13 LSB |
| slow_cold, 0.36 V | 5.1 ns | 13 nV/sqrt(Hz) | 6.1 nV/sqrt(Hz) | 0.10 LSB | 0.14 LSB |
| slow_cold, 0.63 V | 15.7 ns | 22 nV/sqrt(Hz) | 6.0 nV/sqrt(Hz) | 0.11 LSB | 0.16 LSB |

The noise below 1 MHz, which does not average out between calibration and
conversion, is 0.02 to 0.04 mV, under 0.04 LSB. The comparator before its offset-drift
redesign (24 um tail switch, 8 um pair) gave 0.17 to 0.32 LSB with the window T and up to
0.44 LSB with T/2.

## Averaged calibration decisions

The tester bisects the pad level at which more than half of the N decisions of a
calibration are ones. Near the flip point the fraction of ones changes by
1/(sigma sqrt(2 pi)) per volt, and its spread is 1/(2 sqrt(N)), so the flip point is
found with a spread of sigma sqrt(pi/(2N)).

A result stays within 1 LSB of the direct transition when the bisection step
(0.125 LSB for a quarter-LSB bisection), the offset drift, kickback and settling
residue (0.5 LSB together) and three times the flip-point spread add to at most
1 LSB. The spread must then stay under 0.125 LSB, which needs N of at least 3 with
the T column and 6 with the T/2 column. test_sar takes CAL_DECISIONS = 32, which
keeps the spread at 0.06 LSB in the worst case, and leaves room for the 0.44 LSB that
the former comparator gave.

## Offset drift from input-pair mismatch

This section is for the comparator before its offset-drift redesign, and the offset-drift
note has the figures of the current one. A 1 % larger current factor on the inp device
(its width 8.08 um against 8 um) gave the following offsets, found from the decisions of one comparator per input step of
0.1 mV behind 500 Ohm and 0.7 pF on each input.

| corner | bottom of window | middle | top | drift |
|---|---|---|---|---|
| tt | +0.65 mV | +0.55 mV | +0.35 mV | 0.25 LSB |
| slow | +0.65 mV | +0.55 mV | +0.35 mV | 0.28 LSB |
| slow_cold | +0.55 mV | +0.35 mV | +0.15 mV | 0.38 LSB |
| fast | +0.75 mV | +0.65 mV | +0.45 mV | 0.23 LSB |

The offset falls towards the top of the window because the pair moves from strong
into weak inversion, where the offset from a current-factor mismatch is smallest.
Without mismatch the same scan gave an offset within +-0.05 mV at every common mode.
