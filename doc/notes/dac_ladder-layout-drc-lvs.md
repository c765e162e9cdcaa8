# dac_ladder layout: DRC and LVS findings of the first array

The array is drawn by layout/dac_ladder.py from circuits/dac_ladder.spice and judged by
`signoff run signoff/ladder.toml`. The first complete array matched its schematic in LVS at
the first attempt. The kit's DRC deck found five kinds of error, and the project's own
centroid check found one more. Each is listed with its cause and fix.

## DRC

| rule | count | cause | fix |
|---|---|---|---|
| Cnt.g | 100 | the gate strap of each switch ended at the outer edge of the end fingers, so the end gate contacts stuck out of GatPoly by 15 nm | the strap reaches 0.15 um past the centre of each end finger |
| M2.d, M3.d, M4.d | 48 each | a via_stack with one via leaves 0.058 um2 pads on its inner metals, under the 0.144 um2 minimum area | every stack through Metal2 to Metal4 gets 0.42 um square pads on those layers |
| MIM.f | 2 | the 1.14 um square cap_cmim of bit0 and bit1 has 1.2996 um2, under the 1.30 um2 minimum per MIM device | such a cap is drawn 1.14 by 1.145 um and the script prints a note; LVS accepts the 0.4 % |
| TM1.a | 21 | the cmim PCell narrows TopMetal1 below 1.64 um on small caps, and the strap to the drain stack left notches | a 1.64 um TopMetal1 square over the cap's centre joins the strap |

The counts are from `signoff run signoff/ladder.toml --only drc` on the first array. After the
fixes that command reports no error.

The MIM.f case comes from the ladder generator, which clamps cap sides at 1.14 um. A clamp at
1.145 um would remove the workaround.

## LVS

No mismatch was found. Dummy segments are rppd PCells whose two heads are joined by a Metal1 strap,
so netgen drops them as shorted devices. The first dummies floated, which LVS accepts but which
left 120 nodes with no DC path in the extracted netlist. They are now tied to the substrate (see
the wiring note).

## Centroid frame

The centroid check (`make layout-check`) measures every offset from the centre of the frame of all
rppd instances, dummies included. On the first array it gave +1.450 um in y for every leg, because
the channels next to the dummy rows were shorter than the inner ones. Every channel now has the
height of the tallest, so the real and dummy rows share one pitch, and the offsets are within
0.005 um.
