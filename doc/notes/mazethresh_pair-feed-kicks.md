# mazethresh_pair: clock and code kicks on the lane's feed

## Failure

The first pair carried 5 pF of decoupling. On the step deck at tt, with vdd and vss each fed through
2 Ohm, every clock edge with no code change moved both outputs by up to 2.6 LSB, a full-window step of
one channel pulled vdd down and vss up by 51 mV each, and the differential carry steps failed the
measurement's steady check (0.0103 LSB over a window's last 2 ns).

## Cause

Two currents cross the feed at every edge. The retimers' clock inverters and flip-flops draw charge
between vdd and vss, which decoupling inside the pair can supply. The clock source, a kit buffer in the
lane, charges the pair's clock pin and returns that current through vss and its 2 Ohm, and the code
pins do the same when codes change. That second current moves vdd and vss together, about 1 mV for
each edge of the clock pin, and decoupling between the two rails does nothing for it. Each output has
most of its capacitance to vss (the slicer's 60 fF and the wiring) behind the ladder's 0.5 kOhm, so it
follows such a rail step at once and returns within about 1 ns.

## Attempts

Each attempt ran a scratch copy of the step deck cut at 170 ns (ten idle periods with p at code 0 and
n at 255, then the four crosstalk steps) with `signoff sim`, capacitance-only extraction of both
ladders, other blocks schematic. The 5 pF row comes from the first full step deck at tt.

| attempt | idle excursion, tt | idle, slow | crosstalk at 5 ns, tt / slow | lowest vdd below the source, tt |
|---|---|---|---|---|
| 5 pF of nmos decoupling, first full step deck | 2.60 LSB | | | 51 mV |
| 100 pF | 1.00 LSB | 0.64 LSB | 0.15 / 0.17 LSB | 18 mV |
| 200 pF | 0.99 LSB | 0.62 LSB | 0.22 / 0.23 LSB | 12 mV |
| 400 pF | 0.98 LSB | | 0.28 LSB at tt | 8 mV |
| 100 pF and a clock buffer in the pair | 0.92 LSB | 0.75 LSB | 0.19 / 0.25 LSB | |

Decoupling set the droop of a full-window step and how fast the feed refilled it (4 Ohm loop), but not
the idle kick: more of it raised the held channel's error 5 ns after a step, because the droop lasted
longer. The clock buffer removed the kick's common part at the clock pin's edges and left a
differential part that scales with the decoupling.

The full step deck then showed the rest of the idle kick coming from the code pins: the deck changed
codes at the falling clock edge, half a period before the capturing edge, and the idle span's last
period held the first crosstalk step's code change. The same change put the code pins' charge on the
feed 5 ns after each edge, where the crosstalk is read.

## Fix

- A clock buffer in the pair (pair_clock_buffer) drives both retimers, so the clock pin carries its
  3 um of gate and 5 fF of wire, about 9 fF, in place of two retimer clock inputs and 20 fF of spine.
  The trials above used half its widths; that cut took 184 ps from the pin to the retimers at slow,
  and the worst carry of the step deck settled in 4.95 ns there, against 4.91 ns with 140 ps.
- 152 pF of thin-oxide nmos between vdd and vss, three devices of 1000 um by 4 um. Over the step deck
  vdd then comes at most 12 mV below the source at slow and 17 mV at fast (its static drop included),
  and the feed refills a droop with 0.6 ns.
- The step and supply decks change each code 0.5 ns after the edge before the one that captures it,
  as the lane's flip-flops on the same clock would, and the idle span holds one period more than it
  measures, so that the next code's pin charge falls outside it.
- The crosstalk is read as the held channel's mean deviation over the 0.5 ns centred 5 ns after the
  edge. The clock's falling edge reaches the clock pin exactly then, with a 40 ps common-mode spike of
  about 0.3 LSB that the idle row judges.

The remaining idle kick, 0.43 to 0.50 LSB at tt, slow and slow_cold and 0.55 LSB at fast (`signoff run
signoff/pair.toml`), is the clock pin's own spike and the retimers' charge through the decoupling. A separate supply for the retimers and drivers
would remove the second part, and needs a supply pin of its own.
