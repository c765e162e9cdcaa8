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
through the cell's `extracted` key and use ngspice's KLU solver. Run outside signoff at tt on copies of the
settling deck, the solver alone took the bench from 276 s to 88 s, with the settling figures equal
to 0.1 ps. Moving the couplings under 0.3 fF to ground instead took it to 143 s, but moved the
major-carry settling by about 1 ns, so every coupling stays.

## Settling on the extracted ladder

The first drawn array settled more slowly than the schematic. `signoff sim signoff/mazethresh.toml
settling --corner tt,slow,fast,slow_cold` on its extracted netlist (other blocks schematic) gave:

| corner | 127 to 128 | 128 to 127 | 31 to 32 | 32 to 31 | glitch |
|---|---|---|---|---|---|
| tt | 0.55 ns | 2.84 ns | 4.56 ns | 4.09 ns | 4.85 pV s |
| slow | 1.98 ns | 3.07 ns | 5.20 ns | 4.60 ns | 4.41 pV s |
| fast | 0.46 ns | 2.68 ns | 4.07 ns | 3.60 ns | 5.34 pV s |
| slow_cold | 1.07 ns | 3.14 ns | 5.13 ns | 4.49 ns | 4.77 pV s |

The 5 ns rows held at every corner. The 3 ns stretch row missed at slow and slow_cold, and the
5 pV s stretch row at fast, where the schematic met both with room to spare. The binary leg nodes
n0 to n4 carry 48 to 81 fF of wiring, because the binary halves sit at opposite edges of the array
and each node joins both, and the gate lines b and bb carry 30 to 61 fF, several times the wire
estimates that the drivers were sized for.

The slow tail after 128 to 127 came from the switch-node wiring, not from the binary leg nodes.
Bit 4's v- top node ran as a Metal3 trunk 0.4 um from the v+ top nodes of bit 0 and bit 1 (14.1
and 11.8 fF). At 128 to 127 those rise to VDD while bit 4's v- section is released, so the coupled
edge lifted the released node to 1.39 V at tt, and that charge then drained through its 12 kOhm
arm into n4 and dac_out. With the two couplings moved to ground in copies of the settling deck
run outside signoff on the extracted ladder, 128 to 127 settled in 1.44 ns at slow_cold and the glitch
fell to 2.89 pV s.

| attempt | change | 128 to 127, worst | glitch, worst | run |
|---|---|---|---|---|
| drawn array | drivers sized for 10 fF of gate wiring | 3.14 ns (slow_cold) | 5.34 pV s (fast) | `signoff run signoff/mazethresh.toml` |
| 1 | each driver chain scaled for its extracted gate wiring (second stage by the load ratio, 1.13 to 2.29, first stage by its square root) | 3.64 ns (slow_cold) | 7.64 pV s (slow_cold) | `signoff sim signoff/mazethresh.toml settling --corner tt,slow,fast,slow_cold` |
| 2 | switch-node lines of sections that swing opposite ways at a carry kept 2 um apart by the router | 1.90 ns (slow_cold), but 127 to 128 took 3.09 ns (fast) | 3.71 pV s (slow_cold) | `signoff sim signoff/mazethresh.toml settling --corner tt,slow,fast,slow_cold` |
| 3 | as attempt 2, with the unary v- bottom nodes given 1.075 times the top node's time constant (cap_cmim 5.76 um to 6.035 um square) | 1.93 ns (slow_cold) | 4.55 pV s (slow_cold) | `signoff sim signoff/mazethresh.toml settling --corner tt,slow,fast,slow_cold` |

Attempt 1 made both stretch figures worse, because the faster gate edges put more of the
switches' channel charge onto the arms, so the drivers were left as they were. Attempt 2 cut the
coupling between opposite-swinging switch nodes from 126 fF to 32 fF, and bit 4's v- top node
from 36.9 fF to 17.5 fF. It then exposed a slow tail from the released unary v- section after
127 to 128, whose drawn top node carries 12 to 21 fF of wiring that the drain-only balance leaves
out. Attempt 3 lengthens only the unary bottoms, because on the same copies a ratio of
1.1 on every v- section deepened the undershoot after 128 to 127 at slow_cold to 3.43 ns. The
block grew from 226.1 um to 233.4 um in height, and its extracted wiring is 4666 fF
(`signoff run signoff/ladder.toml`).

Attempt 3 is the drawn ladder, and it meets both stretch rows at every corner:

| corner | 127 to 128 | 128 to 127 | 31 to 32 | 32 to 31 | glitch |
|---|---|---|---|---|---|
| tt | 1.34 ns | 1.47 ns | 4.38 ns | 2.36 ns | 3.67 pV s |
| slow | 1.90 ns | 1.82 ns | 4.99 ns | 2.61 ns | 4.24 pV s |
| fast | 0.80 ns | 1.28 ns | 3.93 ns | 2.18 ns | 3.39 pV s |
| slow_cold | 0.75 ns | 1.93 ns | 4.95 ns | 2.62 ns | 4.55 pV s |

Its larger capacitors moved the NMOS row, and the gate trunks were placed in another order. b3
no longer runs beside bb0 (24 fF less) and bb0 now runs beside bb1 (26 fF more), so the gate edges
of bits 0 and 3 are faster. In a copy of the extracted netlist with b3 to bb0 put back and bb0 to
bb1 moved to ground, the glitch at slow_cold was 3.42 pV s against 4.54. The 0.45 pV s of margin
therefore rests on the order of the gate lines, and gate edges shaped on purpose for the binary
legs would be the lasting fix. They were not tried. The minor carry 31 to 32 has no row of its
own, and it still takes 4.99 ns at slow against the 3.5 ns that the ladder's settling budget allows.
