# model: nested analog functions in OpenVAF

## Failure

The first build of the Verilog-A model decoded bits 7:5 with two analog functions, a
threshold and an OR of two shares, the OR nested in its own argument for the three-input
case. Compiled by OpenVAF and run in ngspice at 1.2 V, code 128 gave 0.5129 V, three unary
legs, against 0.5506 V for four. Code 225 was right, because its OR terms were all 1.

## Cause

A nested call of an analog function returns a wrong value in the OpenVAF build on this
machine. A bare module with `either(p, q) = p + q - p q` gave `either(1, either(0, 0)) = 0`
(scratch deck, ngspice op). The inner call appears to overwrite the outer call's arguments.
The model compiles without a warning.

## Fix

The model uses no analog function. The thresholds and the decode are written out line by
line, and tests/test_model.py runs the compiled model over every code and checks where a
unary leg joins.

## Failure at zero supply

The first deck's operating point ended in NaN. The input threshold width is a share of the
supply, and the operating-point search starts with every node at 0 V, so the width was 0.
It is floored at 1 mV.

## Garbled records and a slow sweep

The first model bench echoed each level from a loop of operating points, with ngspice's
stdout and stderr in one log. A gmin-stepping note on stderr landed inside an echoed
record ("mt level 28 0.4329Note: ...") and the bench stopped on a garbled line, and each
operating point started from zero, so 28 codes took 38 s at tt. The bench now runs one DC
sweep over a pattern index, with every driver input a table of that index, writes dac_out
with wrdata, and keeps stderr in a file of its own. The whole characterisation takes about
10 s at tt (`signoff sim signoff/mazethresh.toml model --corner tt`, extracted ladder).
