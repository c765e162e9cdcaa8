# dac_ladder unit array: findings of the redraw

The ladder was redrawn as a unit array of one rppd segment (1.2 um by 9.05 um, 2 kOhm) by
scripts/gen_dac_ladder.py and layout/dac_ladder.py. Every section is drawn as two equal dividers in
parallel, each with twice the section's arm resistance and switches of half its width, one in each
row of the array at the point image of the other. Four failures were met on the way, each listed
with its cause and fix.

## DRC of the first draw

LVS matched at the first attempt. `signoff run signoff/ladder.toml --only drc,lvs` reported three
kinds of DRC error.

| rule | count | cause | fix |
|---|---|---|---|
| MIM.e | 14 | the TopMetal1 strap from a 1.71 um cap's top plate ran 0.035 um inside the plate's edge, so the strap's edge outside the plate faced the MIM edge | the strap either stays 0.6 um inside the plate's edges or covers them |
| LU.a | 50 | the only well ties sat under the vdd rail, 22 um from the PMOS switches across the gate track band | an ntap1 beside every PMOS switch, on its source bar |
| M2.b | 236 | the via stacks of the vss rails stood at a 0.6 um pitch, so their 0.42 um Metal2 pads were 0.18 um apart | the stacks stand at a 0.7 um pitch |

After the fixes the same command reports no error and an LVS match.

## Rail resistance on the resistive view

The first draw met code 0 and full scale on the capacitance-only view, and on the resistive view
(`signoff sim signoff/ladder.toml ladder`) gave full-scale errors of -1.23 to -1.45 LSB. Each
rail's metals were joined only at the block's ends, and the pin label sat on one of the two vdd
rails, so the other row's 0.45 mA reached it through two Metal2 straps of 3 um by 420 um. Shorting
every wire resistor of the vdd net in the extracted netlist at tt moved full scale by +0.72 LSB,
and those of the vss net by -0.14 LSB.

The metals of every rail are now joined by via stacks at each column gap, the two vdd rails are
strapped on TopMetal2 and the two vss rails on TopMetal1 at every column gap, and the vdd pin sits
on TopMetal2 over the rails. The resistive view then gives code 0 within -0.12 to +0.30 LSB and
full scale within -0.42 to +0.02 LSB at the four corners (`signoff run signoff/ladder.toml`).

## Release charge of the binary v- sections

With the bottom caps of the landed generator, 128 to 127 took 5.22 ns at slow and 5.15 ns at
slow_cold on the extracted array, against the specification's 5 ns, and every step that releases the
binary v- sections ended in a slow undershoot (-3.8 LSB 2 ns after the edge at 128 to 127, slow).
The binary arms are now unit arms with the unary arms' area, and the drawn switch nodes carry 4 to
8 fF of top wiring against 17 to 36 fF on the landed array, so the bottom caps, sized for the top
node's time constant, outweighed the top. Removing every capacitor on the switch gates from the
extracted netlist left 4.80 ns, so the slower gate edges of the longer gate lines are not the cause.

Runs of the settling bench at slow (`signoff sim signoff/mazethresh.toml settling --corner slow` on
scratch copies) with the binary v- bottom caps at 1, 0.8, 0.6, 0.3 and 0 times the top's time
constant gave 128 to 127 in 5.22, 4.70, 4.02, 2.49 and 1.53 ns. The binary v- sections now take no
bottom cap. Two other settings were tried on top of that and dropped: the unary v- caps at 0.8 of
the top's time constant (127 to 128 in 4.75 ns) and the v+ caps at 0.4 of the top's charge (127 to
128 in 3.55 ns, glitch impulse 5.92 pV s).

A unit of 1.0 um width was tried as well, to cut the arm charge by a third. With its narrower column
pitch Magic extracted one pnpMPA (base and emitter on vdd, collector on vss) that the schematic does
not hold, and LVS failed. Its cause was not traced, and the width stayed at 1.2 um.

## KLayout runs started together

Two trial layouts drawn at the same moment failed with "No such file or directory:
/tmp/via_stack_code_pre.py". The kit's PCell library writes preprocessed modules into the temporary
folder under fixed names and removes them after loading. layout/layout.mk now gives every KLayout
run a temporary folder of its own.

## Glitch impulse of every carry

With the binary v- caps removed, every carry step settles within 4.92 ns at the four corners, but
the worst glitch impulse of the fourteen steps stays at 10.7 to 14.8 pV s, against the
specification's 5 pV s for a major carry (stretch). It is largest at 223 to 224 and 31 to 32,
where the released sections' charge has its two signs. Three settings were recorded on the
settling bench at slow (scratch copies, extracted ladder), each against the kept design's 14.76 pV s.

| attempt | worst glitch of the 14 steps | what else moved |
|---|---|---|
| binary v- bottom caps at 0.3 of the top's time constant | 14.64 pV s | 128 to 127 from 1.53 to 2.49 ns |
| unary v- bottom caps at 0.8 of the top's time constant | 12.97 pV s | 31 to 32 at 5.26 ns and 127 to 128 at 4.75 ns |
| v+ bottom caps at 0.4 of the top drain's charge | 12.04 pV s | 127 to 128 at 3.55 ns, its glitch 5.92 pV s |

None reaches 5 pV s, and each costs the margin of a row that is met, so the row stays unmet and
listed with its figure. The charge left is that of the arms and drains themselves, which a cap at
one node can balance at one output level only.

## Settling bench holds

The settling bench first held 32 to 31 and 64 to 63 for one 10 ns period. On the unit array at
tt the output was still 0.0113 LSB from its final level in the last 2 ns of the 64 to 63 hold,
over the bench's 0.01 LSB steadiness check, so the run gave no figure. Every step is now held
20 ns, which adds 20 ns to the run.

## Shorted dummies in the merged netlist

The merged netlist that the transient benches simulate first kept the 264 dummy segments whose
two ends and body all sit on vss. They carry nothing and couple vss to itself, so
layout/merge_fingers.py now leaves them out, which cut a settling run at tt from 240 s to 220 s
with the same figures to the last printed digit. The fixed seeds then fall on other devices, so
the mismatch samples changed: the worst DNL of 16 seeds at tt went from 0.303 to 0.313 LSB and
the worst INL from 0.341 to 0.294 LSB (CI runs before and after).
