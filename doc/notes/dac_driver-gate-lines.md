# dac_driver: clock to switch gates on the drawn gate lines

## Failure

On the unit array the gate delay bench at slow (schematic retimer and drivers, capacitance-only
extraction of the ladder) gave 0.64 to 1.63 ns from the clock edge to the switch gates, against the
0.5 ns of the budget. The binary lines were the slow ones, with 0.75 to 1.63 ns, edges of up to
1.57 ns from 10 to 90 %, and b and bb of bit 0 crossing 685 ps apart. The unary lines took 0.64
to 0.72 ns, and b and bb crossed 25 to 63 ps apart.

## Cause

The 24 gate lines run side by side on the left edge of the array, in the order b0 to b11 and
bb0 to bb11. Each line couples 72 to 89 fF to each neighbour (b11 and bb0 couple 61 fF), which is
60 to 85 % of its extracted capacitance, and only 25 to 35 fF goes to the rails (120 fF on bb11,
at the end of the row). When the lines beside a line switch the other way, as they do when bits 4:0
go from 01010 to 10101, that line sees twice its coupling, about 400 fF in all. The binary chains
had been scaled with their switch gates alone (a second stage of 3.1 um for bit 0 to 11.6 um for
bit 4) and could not drive it.

The retimer alone takes 0.36 to 0.42 ns from the clock edge to q at slow, and 0.45 to 0.47 ns once
q drives a first stage large enough for these lines. That leaves about 0.05 ns of the 0.5 ns for
two inverters into 400 fF, which no sizing of the chains reaches. Every sizing below gives 0.62 to
0.69 ns on the lines of the unary legs.

## Attempts

Each attempt ran the gate delay bench at slow on a scratch copy of its run folder with the driver
netlist replaced. Widths are the first stage's NMOS and PMOS, then the second stage's.

| attempt | chains | clock to gate, worst | skew, worst leg |
|---|---|---|---|
| landed sizes | binary 0.35/0.8, 1.05/2.0 to 1.1/2.4, 3.4/8.2 um; unary 1.5/3.4, 4.6/11.7 um | 1.630 ns (bb0) | 685 ps (bit 0) |
| A | every chain 2/4.4, 8/18 um | 0.720 ns | 74 ps |
| B | every chain 3/6.6, 12/27 um | 0.702 ns | 78 ps |
| C | three stages 1.5/3.3, 4.5/10, 14/30 um, b from qb | 0.710 ns | 63 ps |
| D | three stages 1.2/2.6, 3.5/8, 12/26 um | 0.721 ns | 58 ps |
| E | B with p over n of 1.67 and 2.7 | 0.701 ns | 63 ps |
| F | B with p over n of 1.29 and 3.33 | 0.735 ns | 144 ps |
| G to J | E and B mixed per line, b and bb chains apart | 0.687 to 0.788 ns | 39 to 134 ps |
| K | per line, binary second stages of 49 um | 0.689 ns | 36 ps (unary leg 7) |

A third stage gave no gain, because the retimer's q then drives a small first stage but the chain
adds a stage's delay. Scaling a whole chain moves its delay by a few ps, since a larger first stage
slows q by about what the larger second stage saves. The p over n of each stage moves the b and bb
crossings apart by up to 100 ps, and it acts on both edges at once: a weaker first-stage PMOS makes
the rising output earlier and the falling output later, because q's slow edge crosses the first
stage's lower threshold sooner. What is left in K is the spread between the steps where the
neighbours switch with a line and the steps where they switch against it, 21 to 36 ps on bit 0,
bit 1 and unary leg 7.

## Settling

K settled the carries of the top of the window faster and those of the bottom slower, and the worst
of the fourteen steps stayed where it was (settling bench at slow, `signoff sim
signoff/mazethresh.toml settling --corner slow`).

| sizes | 31/32 up, down | 63/64 | 95/96 | 127/128 | 159/160 | 191/192 | 223/224 |
|---|---|---|---|---|---|---|---|
| landed | 4.51, 3.51 ns | 4.33, 3.21 | 3.56, 2.36 | 1.35, 1.53 | 2.81, 1.16 | 3.85, 2.91 | 4.92, 2.43 |
| K | 4.93, 4.21 ns | 4.70, 3.91 | 4.28, 3.49 | 3.40, 2.64 | 1.14, 1.41 | 2.80, 1.18 | 3.93, 2.33 |

Each carry switches the five binary legs and one unary leg of its own (b5 at 31/32 up to b11 at
223/224), so the drive of each unary leg can be set for its carry alone. Scratch runs of the
settling bench at slow with other drives gave the following, with the binary legs of K unless said.

| unary legs | binary legs | worst step | where |
|---|---|---|---|
| all at the landed sizes | K | 4.65 ns | 31 to 32 and 223 to 224 |
| all of K | second stage at half of K | 4.78 ns | 31 to 32 |
| b5, b6 at 0.7 of the landed sizes, b7, b8 landed, b9, b10 of K, b11 at 1.4 of K | K | 4.30 ns | 32 to 31 |
| b5, b6 at 0.5 of the landed sizes, b7, b8 at 0.7, b9 landed, b10, b11 at 1.4 and 2 of K | K | 4.17 ns | 32 to 31 |
| b5, b6 at 0.7 of the landed sizes, b7 landed, b8 to b10 of K, b11 at 1.4 of K | half of K | 4.18 ns | 32 to 31 and 223 to 224 |

A strong binary drive speeds the top carries and slows both steps of the bottom ones, and a weak
drive of the bottom unary legs speeds their up steps. The weak legs gain only through slow edges
and a wide b and bb skew, though: the last row puts b and bb of bit 1 and unary leg 1 100 ps apart
on the gate delay bench, and the fourth row gives unary leg 1 edges of 0.6 to 0.8 ns and 126 ps of
skew. None of these rows is kept.

## Fix

The kept sizes take the binary chains of K and set each unary leg's drive for its own carry, from
the steps above: legs 1 to 3 keep the landed narrow chains, leg 4 takes 0.7 of them, and legs 5 to
7 take the chains of K. Each combination below was run with the settling bench at every corner
(`signoff sim` with the driver netlist replaced), and the kept one also with the 4 fixed mismatch
samples at slow of the row settle_every_carry_mismatch.

| attempt | unary legs | worst of the 14 steps, slow | 4 samples at slow | 127/128 worse direction, worst corner | 127/128 glitch, worst corner |
|---|---|---|---|---|---|
| landed | landed, binary landed | 4.92 ns (223 to 224) | 4.73 to 5.02 ns | 1.56 ns | 3.92 pV s |
| K | all of K | 4.93 ns (31 to 32) | not run | 3.74 ns | 5.19 pV s |
| L | all landed | 4.73 ns (223 to 224) | not run | 3.16 ns | 5.27 pV s |
| M | 1 to 4 landed, 5 to 7 of K | 4.61 ns (31 to 32) | 4.55 to 4.72 ns | 3.19 ns | 5.39 pV s |
| N, kept | M with leg 4 at 0.7 of landed | 4.61 ns (31 to 32) | 4.55 to 4.72 ns | 2.92 ns | 5.88 pV s |
| O | M with leg 4 at 1.4 of landed | 4.61 ns (31 to 32) | not run | 3.59 ns | 5.90 pV s |

The landed sizes missed 5 ns at 223 to 224 in the first mismatch sample (5.02 ns). N holds every
carry within 4.72 ns over the samples and brings the major carry's worse direction back under the
3 ns stretch row, but the major carry's glitch impulse rises to 5.88 pV s at slow and over 5 pV s at
one more corner, against the 5 pV s stretch row that the landed sizes met (3.14 to 3.92 pV s). The
glitch grows because the binary legs now switch in 0.2 ns while unary leg 4 keeps a slow edge, so
the sections of the two kinds release their charge apart. N is kept because the mismatch row gates
and the glitch row is a stretch row. The glitch row stands in signoff/pending.

On the gate delay bench, N gives 0.63 to 0.75 ns from the clock edge to the gates at slow and 0.62
to 0.76 ns at slow_cold, so the 0.5 ns budget is still missed on every leg. The narrow unary chains
keep their slower edges (0.30 to 0.45 ns at slow) and 24 to 59 ps of b and bb skew, since their
neighbours on the binary side now switch faster. The supply current with codes ramping is given in
the datasheet.

## What limits

A line whose neighbours may switch either way needs a strong driver to keep its crossing within
20 ps of its partner's, and the strong binary drive is what slows the bottom carries and the major
carry. The gate lines could be spaced or shielded from each other on the ladder's left edge, which
would take away most of the pattern dependence and let the binary chains be weak again. The clock
to gate budget needs a faster retimer output as well, since the retimer alone uses 0.45 ns of it.
Neither was tried here.
