# test_mux: pad-to-inm resistance in the middle of the window

## Failure

A transmission gate of minimum-length devices (nmos 10 um, pmos 20 um) reached
6.7 kOhm at 0.50 V with ss devices at -40 C and 1.08 V, against the 1 kOhm limit.

## Cause

At 1.08 V the sum of the nmos and pmos thresholds at -40 C is close to the supply,
so near mid-supply both devices are in weak inversion. The pmos also loses about a
tenth of a volt to body effect with its well at VDD.

## Fix

The nmos is drawn at l = 0.5 um, where the kit's reverse short-channel effect gives
it the lowest threshold (its conductance per width at 0.5 V is more than three times
that at 0.13 um). The pmos well sits on the pad, so it has no body effect. The gate
was widened to 24 um and 48 um, and series rppd of 338 Ohm in all carry most of the
500 Ohm, so that the path follows the ladder's resistors over the corners.

| corner | pad-to-inm resistance over the window |
|---|---|
| tt | 429 to 457 Ohm |
| slow (ss, 1.08 V, 105 C) | 540 to 609 Ohm |
| slow_cold (ss, 1.08 V, -40 C) | 505 to 710 Ohm |
| fast (ff, 1.32 V, -40 C) | 358 to 372 Ohm |

These are DC sweeps of the schematic from VDD/3 to 7/12 VDD. The pad-to-dac gate
presents 4.3 to 4.7 fF to dac_out when it is off, from an AC run at the same corners.

The gate has since been widened to 96 um and 192 um, with more of the path in rppd, so
that the path also follows the ladder over the corners (see the corner-tracking note).
The figures above are for the 24 um and 48 um gate.
