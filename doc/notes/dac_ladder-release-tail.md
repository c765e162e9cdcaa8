# dac_ladder: slow tail after the major carry

## Failure

With the switches at 25 Ohm and both sections' bottom nodes sized for charge balance at
0.46 VDD, the settling bench at tt gave settle_up_ns = 4.14 and settle_minor_up_ns = 4.47,
with a glitch of 11 pV s. A reduced bench with the retimer replaced by kit cells gave
4.45 ns from q to 0.5 LSB for 127 to 128 at the slow corner. The output overshot by about
4 LSB and then decayed with a time constant near 1.4 ns.

## Cause

The released v- section returns its stored charge through rx = 12 kOhm from the top node
and through ry = 6 kOhm from the bottom node. Charge balance made the bottom node 1.17 times
the top's capacitance, so the bottom returned its charge in about half the top's time. The
two charges cancelled in total but not in time, and the top's tail was left on dac_out.
The pmos gate edge adds about 0.2 V to the top node as the switch opens, which lengthens
that tail.

## Fix

The bottom node of every v- section gets the top node's time constant: its cap_cmim brings
the bottom capacitance to the top drain capacitance times rx/ry, about 1.8 times the
charge-balance value. The v+ sections keep the charge balance at 0.46 VDD, because their
rx is the smaller arm and a smaller bottom capacitance left net charge. With 25 Ohm switches
and the bottom time constant at 0.9 of the top's, the slow corner gave settle_up_ns = 1.42
and settle_down_ns = 1.78 on the settling bench (schematic). Equal time constants were kept
once the switches were narrowed (see the minor-carry note).

The ratio was scanned on the reduced bench at the slow corner. Between 1.6 and 1.95 times
the charge-balance value the major carry settled in 0.8 to 2.8 ns from q, and at 2.2 times
the bottom's tail took over and the steps needed 3.9 ns up and 3.1 ns down.

## On the unit array

The unit array's binary arms have the unary arms' area and its drawn switch nodes carry a
fraction of the first drawn ladder's wiring, so the binary v- bottom caps sized for the top's
time constant left the opposite tail: dac_out undershot after every step that releases those
sections, and 128 to 127 took 5.22 ns at slow. The binary v- sections now take no bottom cap
(1.53 ns), and the unary v- sections keep theirs. The runs are in the unit-array note.
