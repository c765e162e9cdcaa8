# dac_ladder layout: wiring capacitance of the arm strings

## Failure

The first complete array placed the binary section in the middle of the array and chained the
unary Latin square in plain cyclic order (super-column r + leg, wrapping from the last to the
first). Its extracted netlist (`signoff run signoff/ladder.toml`, capacitance only) carried
5115 fF of wiring capacitance (dac_ladder.wiring_fF), and 28 internal arm nodes of 64 to 72 fF
each, two to three times the capacitance of a whole unary arm's rppd. Settling is set by the
charge that the arms hold, so such nodes would slow every carry. Node figures here are sums over
the extracted netlist's capacitors at each node, coupling capacitors counted at both of their nodes.

## Cause

Every unary arm visits each super-column once. In cyclic order one hop of each arm wraps from the
last super-column to the first, and with the binary section in the middle every arm also crossed
both binary halves twice. The wrapping hop ran as a Metal2 track of about 230 um through a dense
channel.

## Fix

- The binary halves moved to the outer edges of the array, so no unary hop crosses them. They stay
  point images of each other, and the unpaired middle series resistor occupies one column at the
  centre of the middle super-column, which keeps the binary section's centroid at the centre.
- The Latin square follows the super-columns in zigzag order (0, 2, 4, 6, 5, 3, 1 for seven legs),
  so no hop is longer than two super-columns.
- Unary columns take the pitch of the widest unary segment instead of the series resistors' width.

The extracted array now carries 4743 fF of wiring capacitance, and no internal arm node is above
16.5 fF (median 4.9 fF). The largest nets are vdd (235 fF), out (87 fF), the binary leg nodes
n0 to n4 (48 to 81 fF) and the switch gates b and bb (30 to 61 fF). The gate figures exceed the
10 fF that mazethresh_top estimates for each of b and bb, because the binary legs' v+ and v- switches sit
over opposite edges of the array and each gate net joins one of each.

## Floating dummies

The dummy segments were first shorted by a Metal1 strap but left floating. LVS drops them, but
the extracted netlist then held 120 nodes with no DC path, and the settling bench on the extracted
ladder stalled in gmin stepping with a singular matrix at one of them. The dummies are now joined
to the dummy ring through Metal1, and the ring is tied to the substrate by a row of ptap1 under the
bottom dummy row, so every dummy is on vss in the extracted netlist.

## Simulation time on the extracted ladder

Magic extracts every finger of a switch as a device of its own, so the extracted ladder holds 516
MOS instances against 50 in the schematic, 5783 capacitors and 423 nets of loose metal that touch
no device and are tied to ground through 1e15 Ohm. With that netlist in mazethresh.toml, the
settling bench at tt had not finished after 20 minutes of CPU, against 83 s on the schematic.

layout/merge_fingers.py (run by `make layout`) merges each switch's fingers back into one device
with their summed width, finger count and junctions, and leaves the loose metal out (147 fF, 3 %
of the wiring capacitance). Every other capacitor is kept. The configurations simulate that netlist
through the cell's `extracted` key and use ngspice's KLU solver. Run by hand at tt on copies of the
settling deck, the solver alone took the bench from 276 s to 88 s, with the settling figures equal
to 0.1 ps. Moving the couplings under 0.3 fF to ground instead took it to 143 s, but moved the
major-carry settling by about 1 ns, so every coupling stays.

## Settling on the extracted ladder

The drawn ladder settles more slowly than the schematic. `signoff sim signoff/mazethresh.toml
settling --corner tt,slow,fast,slow_cold` on the extracted ladder (other blocks schematic) gave:

| corner | 127 to 128 | 128 to 127 | 31 to 32 | 32 to 31 | glitch |
|---|---|---|---|---|---|
| tt | 0.55 ns | 2.84 ns | 4.56 ns | 4.09 ns | 4.85 pV s |
| slow | 1.98 ns | 3.07 ns | 5.20 ns | 4.60 ns | 4.41 pV s |
| fast | 0.46 ns | 2.68 ns | 4.07 ns | 3.60 ns | 5.34 pV s |
| slow_cold | 1.07 ns | 3.14 ns | 5.13 ns | 4.49 ns | 4.77 pV s |

The 5 ns rows hold at every corner. The 3 ns stretch row misses at slow and slow_cold, and the
5 pV s stretch row at fast, where the schematic met both with room to spare. The minor carry
31 to 32 has no row of its own, and it now takes 5.2 ns at slow against 3.3 ns on the schematic
and the 3.5 ns that the ladder's settling budget allows. The binary leg nodes n0 to n4 carry 48 to
81 fF of wiring, because the binary halves sit at opposite edges of the array and each node joins
both, and the gate lines b and bb carry 30 to 61 fF, several times the wire estimates that the
drivers were sized for. Both slow the carries that move the binary legs. Shorter runs for n0 to
n4 and gate lines kept to the switch rows are the next layout changes to try, together with
drivers resized for the extracted gate loads. They were not made here.

| attempt | change | 128 to 127, worst | glitch, worst | run |
|---|---|---|---|---|
| drawn array | drivers sized for 10 fF of gate wiring | 3.14 ns (slow_cold) | 5.34 pV s (fast) | `signoff run signoff/mazethresh.toml` |
| 1 | each driver chain scaled for its extracted gate wiring (second stage by the load ratio, 1.13 to 2.29, first stage by its square root) | 3.64 ns (slow_cold) | 7.64 pV s (slow_cold) | `signoff sim signoff/mazethresh.toml settling --corner tt,slow,fast,slow_cold` |

Attempt 1 made both stretch figures worse, because the faster gate edges put more of the
switches' channel charge onto the arms, so the drivers were left as they were. Both stretch
rows stay listed in signoff/pending with the figures of the drawn array.

