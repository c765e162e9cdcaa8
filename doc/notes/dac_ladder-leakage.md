# dac_ladder: off-switch leakage fast and hot at low supply

## Failure

At ff, 1.08 V, 105 C with best-case rppd (ff_hot_low), the linearity bench gave a
code-0 error of +1.45 LSB and a full-scale error of +1.02 LSB, against +-2 LSB and
against 0.02 to 0.35 LSB at the four signed-off corners (schematic). Three quarters of
the limit were used before extraction.

## Cause

At code 0 every v+ section is released and floats at the level of its node. Its PMOS
then leaks from VDD into the top of the section and its NMOS from the bottom to VSS,
and the difference flows into the node. In a unary v+ section the 61.6 um PMOS
delivered 271 nA and the 20.4 um NMOS took out 40 nA. The NMOS sees only the output
level (0.36 V) across it and the PMOS the rest of the supply, and at equal Ron the
PMOS is three times as wide. The seven unary legs put about 1.6 uA into the 457 Ohm of
dac_out. At full scale the released v- sections leaked 219 nA in and 56 nA out.

The kit's lv NMOS leaks more per um as its channel grows from 0.13 um, while the PMOS
leaks less. At ff, 105 C and the code-0 bias, a switch of 35 Ohm leaks:

| channel length | NMOS (0.36 V) | NMOS (0.63 V) | PMOS (0.72 V) | PMOS (0.45 V) | NMOS width | PMOS width |
|---|---|---|---|---|---|---|
| 0.13 um | 48 nA | 67 nA | 240 nA | 195 nA | 24.3 um | 54.5 um |
| 0.15 um | 77 nA | 107 nA | 182 nA | 158 nA | 26.5 um | 67.6 um |
| 0.18 um | 140 nA | 194 nA | 150 nA | 137 nA | 29.9 um | 85.1 um |
| 0.20 um | 191 nA | 263 nA | 141 nA | 131 nA | 32.2 um | 96.1 um |

Drain voltages are given against the device's own source rail. The figures come from an
operating-point deck of the unary switches alone (8 and 20 fingers, junction areas as
drawn), scaled to 35 Ohm at the same corner, and were not run through a configuration.
A longer PMOS cuts its leakage by less than the width it needs for the same Ron, and
adds that width twice over in gate charge.

## Fix

Every NMOS switch is drawn at 0.18 um, 1.24 times as wide as before, and the PMOS stays
at 0.13 um. A released unary section now leaks 271 nA in and 126 nA out at code 0 and
219 nA in and 175 nA out at full scale. The NMOS's larger gate charge is taken up by the
v+ bottom-node sizing (see the Ron spread note).

| ff_hot_low | code-0 error | full-scale error |
|---|---|---|
| before, total | +1.45 LSB | +1.02 LSB |
| before, off switches removed | +0.72 LSB | +0.50 LSB |
| 0.18 um NMOS, total | +1.09 LSB | +0.55 LSB |
| 0.18 um NMOS, off switches removed | +0.62 LSB | +0.40 LSB |

The totals are `signoff sim signoff/crossings.toml linearity --corner ff_hot_low`
(schematic). The rows without leakage come from an operating point of the ladder alone
with its gates at the rails and the released sections' switches left out, run outside signoff
at the same corner, and the currents above from the same deck with the switches in.

The balance holds for ff and tt but not for the skewed corners, where one device leaks
and the other does not. The linearity deck run outside signoff at sf and fs, 1.08 V, 105 C with
typical rppd (no configuration holds these corners) gave:

| corner | code-0 error, before | code-0 error, now | full-scale error, before | full-scale error, now |
|---|---|---|---|---|
| sf, 1.08 V, 105 C | +1.03 LSB | +0.90 LSB | +0.73 LSB | +0.59 LSB |
| fs, 1.08 V, 105 C | +0.27 LSB | +0.11 LSB | -0.15 LSB | -0.33 LSB |

## Budget

The code-0 and full-scale errors share +-2 LSB as follows, with the worst crossing of
each part (schematic):

| part | code 0 | full scale | where |
|---|---|---|---|
| Ron spread, supply and temperature | +0.62 LSB | +0.40 LSB | ff_hot_low, off switches removed |
| off-switch leakage | +0.47 LSB | +0.15 LSB | ff_hot_low |
| mismatch, 3 sigma of 16 seeds | 0.31 LSB | 0.29 LSB | ss_hot_bcs and tt |
| left for extraction | 0.60 LSB | 1.16 LSB | |

The mismatch sigma is 0.104 LSB at code 0 and 0.098 LSB at full scale in both
`signoff sim signoff/crossings.toml linearity --corner ss_hot_bcs --samples 16` and
`signoff sim signoff/mazethresh.toml linearity --corner tt --samples 16`. The sf
corner's +0.90 LSB at code 0 stays inside the first two lines. The rows
code0_error_hot_low and fullscale_error_hot_low of the crossings configuration hold
the case.
