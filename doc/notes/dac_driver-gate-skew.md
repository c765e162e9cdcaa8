# dac_driver: b and bb crossing apart at the switch gates

## Failure

With every chain sized for equal rise and fall delays, b and bb of bit3 crossed 27 ps
apart at the slow corner (settling bench, schematic), against 20 ps.

## Cause

The retimer's rising outputs lead their falling partners by 17 to 26 ps at tt and by 16 to
43 ps at slow_cold, and balanced chains pass that offset on to the gates.

## Fix

Each chain delays its rising output by about the same amount, through the p over n of its
two stages, chosen per leg (1.7 to 2.6 in the second stage). The worst skew over
the major and minor carries is then 8 ps at tt, 12.5 ps at slow, 6.4 ps at fast and
19.1 ps at slow_cold, with gate edges (10 to 90 %) of 72 to 108 ps at tt and 110 to
161 ps at slow. The offset depends on the retimer's output stage, so the chains must be
retuned if that stage changes.

## Resize for the larger binary switches

When the binary switches were scaled by the square root of their weight and the NMOS
switches lengthened to 0.18 um (see the ladder's Ron spread and leakage notes), each
chain was scaled with its new gate load, 15.4 um a line in bit0 to 86.9 um in a unary
leg, keeping the p over n of the old chain nearest in load. Skew is taken here as the
largest time between b and bb crossing VDD/2 on any leg and any edge of the settling
bench after 10 ns, with the gate nodes saved from a copy of the settling deck
(schematic). The same measure on the previous sizes gives larger figures than the ones
above, mostly in bits 0 and 1.

| sizes | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| before | 9.1 ps | 24.9 ps | | 37.9 ps |
| resized | 14.1 ps | 15.2 ps | 9.8 ps | 19.4 ps |

The worst resized leg is bit2 at tt and the unary legs at slow and slow_cold.
