# mazethresh_pair: CPU time of the step deck

## Failure

The first step deck of the pair ran 935 ns: every carry of both channels both ways, each step held two
periods, full-window steps held one period each way, and two idle spans of ten periods. At tt it took
20 minutes of CPU, four times what the pair's four corners could spend within CI's 240 CPU-minutes.

## Cause

Two channels with the drawn ladder cost about 1.4 s of CPU for each nanosecond of simulation, at edges
and between them alike. Most of it is the matrix load of 934 rppd segments and 100 switches for each
ladder (about 12 ms an iteration), at 3 to 4 Newton iterations a time point, so the time follows the
length of the run and not its activity.

## Fix

- The code map moves one channel by one code for each step of t. Sweeping t once upward through each
  carry (t_c - 1, t_c, t_c + 1, with t_c = 2k - 254 for the carry k/k+1) steps channel n down through
  its carry 254-k/255-k and then channel p up through k/k+1, and the carry codes are symmetric about
  127, so the seven sweeps take every carry once in each direction, on one channel or the other. The
  channels are one netlist twice on shared rails and clock, and the transient runs draw no mismatch, so
  a step of p and the same step of n with the same held code are mirror images.
- Each step is held one period. In the first deck (two-period holds, 5 pF of decoupling, tt) the
  level one period after each carry's edge was within 0.004 LSB of the level two periods after it.
  The falling clock edge 5 ns after each capturing edge kicks the channels, and its tail leaves up
  to 0.06 LSB of movement in a one-period window's last 2 ns at slow, so the measurement allows 0.1 LSB
  there (0.01 LSB on the single channel's two-period windows).
- One idle span (p at code 0, n at 255), the window's ends, where the rails' droop reaches an output
  most.
- reltol 3e-4 in place of 1e-4: every step's settling moved by under 40 ps at tt, the crosstalk by
  0.007 LSB and the idle kick by 0.002 LSB, in 27 % less time (564 s to 414 s).
- A step cap of 400 ps in place of 100 ps: the peak settling read 41 ps lower at tt (4.41 ns against
  4.45 ns), in 10 % less time.

The deck now runs 405 ns: 368 s of CPU at tt alone, and 599 s a corner on average in the final CI run, where every bench ran 12 to 42 % slower than before (doc/ci_budget.md).
