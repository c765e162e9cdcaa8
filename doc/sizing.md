# Device sizing tables

The transistors of mazethresh are sized from sweeps of the kit's sg13_lv_nmos and sg13_lv_pmos in ngspice. `make sizing` runs scripts/sizing.py, which writes one deck per sweep and corner, runs them two at a time on one thread each, and writes the tables below into build/sizing/. Each deck names its corner libraries explicitly (cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib) and loads the PSP, r3_cmc and varactor OSDI models through a .spiceinit in build/sizing/. A missing, garbled or empty ngspice result, an error line in a log, or a sweep with the wrong number of points stops the script with a non-zero exit.

Every number below comes from `make sizing` (schematic-level device sweeps), not from a circuit bench, except in the section on the ladder switches, which names its runs.

| corner | MOS | resistors, capacitors | VDD | temperature |
|---|---|---|---|---|
| tt | mos_tt | res_typ, cap_typ | 1.20 V | 25 C |
| slow | mos_ss | res_wcs, cap_wcs | 1.08 V | 105 C |
| fast | mos_ff | res_bcs, cap_bcs | 1.32 V | -40 C |
| slow_cold | mos_ss | res_wcs, cap_wcs | 1.08 V | -40 C |

Every device carries its junction areas. A single finger of width W has ad = as = W·0.34 um and pd = ps = 2(W + 0.34 um), as in the kit's standard cells. Two fingers share one inner drain strip of 0.38 um.

## Tables

| file | sweep | columns |
|---|---|---|
| gmid.csv | Vgs from 0 to VDD in 5 mV steps, \|Vds\| = VDD/2, source and bulk at the rail, W = 5 um, L = 0.13, 0.25, 0.5 and 1.0 um | corner, device, l_um, vgs_v, id_ua_per_um, gm_id_per_v |
| ron.csv | \|Vds\| from 0.5 to 40 mV, gate at the opposite rail, NMOS source at VSS, PMOS source at VDD, fingers of 1, 2, 5 and 10 um, L = 0.13 um | corner, device, finger_w_um, vds_mv, ron_w_ohm_um |
| caps.csv | small-signal capacitance at 1 MHz, W = 5 um a finger | corner, device, l_um, quantity, vds_v, c_ff_per_um |
| inverter.csv | one inverter (Wn = 1 um, L = 0.13 um) driven by two of its own kind and loaded by 1 to 8 copies | corner, fanout, wp_wn, wn_um, wp_um, tphl_ps, tplh_ps, fall_20_80_ps, rise_20_80_ps |
| summary.csv | the headline values of this document | corner, figure, value |

gm/ID is the derivative of ln(ID) over Vgs. The capacitance quantities are cgg_on and cgg_off (gate, channel on or off, Vds = 0), cdd_on (drain with the channel on), cdd_off (drain with the gate at the source rail, at |Vds| of 0, VDD/2 and VDD), cdd_shared (cdd_off of two fingers around one shared drain) and cdd_edge (cdd_off with no drawn diffusion). The capacitance deck reads a 10 fF reference capacitor first and fails if it is off by more than 0.1 %.

## Rail switches

The ladder's rail switches conduct a few mV. A section draws about 70 uA at 1.2 V, which gives 2.5 mV across a 35 Ohm unary switch and up to 14 mV across the 200 Ohm switches of bit 0. The table gives Ron·W for 5 um fingers at 2 mV. At 25 mV the values are 1 to 3 % higher.

| corner | NMOS Ron·W (Ohm·um) | PMOS Ron·W (Ohm·um) | PMOS-to-NMOS width for equal Ron |
|---|---|---|---|
| tt | 620 | 2012 | 3.25 |
| slow | 893 | 2896 | 3.24 |
| fast | 502 | 1347 | 2.68 |
| slow_cold | 716 | 2517 | 3.52 |

A fixed width ratio cannot give equal Ron at every corner. With the typical ratio of 3.25 the PMOS Ron is 0.83 times the NMOS Ron at fast and 1.08 times at slow_cold. Over the four corners the NMOS Ron·W spans 502 to 893 Ohm·um (middle 698) and the PMOS 1347 to 2896 Ohm·um (middle 2122).

Ron·W depends on the finger width. At tt the NMOS gives 698, 659, 620 and 595 Ohm·um for fingers of 1, 2, 5 and 10 um, and the PMOS 1911, 1965, 2012 and 2035 Ohm·um. The equal-Ron ratio must therefore be taken at the finger width that is drawn (ron.csv). A 25 Ohm unary switch drawn in 5 um fingers takes 24.8 um of NMOS and 80.5 um of PMOS at tt.

## Ladder switches

scripts/gen_dac_ladder.py sizes the switches by their Ron and absorbs the middle of each switch's Ron spread into its arms. A section's switches are 35 Ohm in the unary legs and 35·sqrt(32/weight) Ohm in a binary leg, so that the binary legs' share of the Ron spread follows their weight closely enough for the unary carries, at about half the switch charge of equal Ron. The termination is sized as bit 1. Every section is drawn as two equal halves in parallel, so each half has switches of half the section's width and twice its Ron. Every NMOS switch has L = 0.18 um, where the kit's lv NMOS leaks about as much per Ohm of Ron as the 0.13 um PMOS, so a released section puts little net current into its node.

| leg | Ron of a section | NMOS W / fingers of a half (L = 0.18 um) | PMOS W / fingers of a half (L = 0.13 um) |
|---|---|---|---|
| bit0 | 198 Ohm | 2.25 um / 1 | 5.45 um / 2 |
| bit1, termination | 140 Ohm | 3.15 um / 1 | 7.71 um / 3 |
| bit2 | 99 Ohm | 4.45 um / 1 | 10.8 um / 4 |
| bit3 | 70 Ohm | 6.3 um / 2 | 15.4 um / 5 |
| bit4 | 49 Ohm | 8.95 um / 3 | 21.7 um / 7 |
| u1 to u7 | 35 Ohm | 12.65 um / 4 | 30.8 um / 10 |

The budgets below come from the linearity bench on the schematic of the first ladder, run by `signoff sim` of signoff/mazethresh.toml at its four corners and of signoff/crossings.toml at its five, and with `--samples 16` at tt and at ss, 1.08 V, 105 C with best-case rppd. Without mismatch the DNL at the unary carries is +0.002 to +0.081 LSB, highest at that ss crossing, and 16 fixed seeds raise the peak to 0.375 LSB there, which leaves 0.125 LSB of the 0.5 LSB for the drawn array. Of the +-2 LSB code-0 error at ff, 1.08 V, 105 C, the Ron spread with supply and temperature takes +0.62 LSB, off-switch leakage +0.47 LSB and mismatch 0.31 LSB (3 sigma), which leaves 0.6 LSB for extraction. The full-scale error there takes +0.40, +0.15 and 0.29 LSB.

## Unit array

Every resistor of the ladder is built from one rppd unit segment, 1.2 um wide and 9.05 um long, whose 1999.2 Ohm at tt is R. An arm of a half-section is a string of whole units and at most one trim segment of the same width, and the switches' absorbed Ron takes up the rest. Each series R is two parallel strings of two units, one string in each row of the array, and the termination is a v- section built like the others. A width bias then moves every segment alike, and the ratios move only through the trim segments' shorter bodies and through Ron. The 20 nm case moves code 0 by at most 0.017 LSB, full scale by at most 0.014 LSB and the DNL at any binary-to-unary carry by at most 0.0033 LSB (`signoff run signoff/ladder.toml`, resistive extraction).

| arm of a half-section | target (switch included) | units | trim, unary legs | trim, bit 0 |
|---|---|---|---|---|
| v- rx | 24.0 kOhm | 11 | 8.72 um | 7.195 um |
| v- ry | 12.0 kOhm | 5 | 8.725 um | 7.175 um |
| v+ rx | 13.69 kOhm | 6 | 7.28 um | 5.755 um |
| v+ ry | 19.24 kOhm | 9 | 5.205 um | 3.655 um |

A unary leg holds 70 segments (both halves of both sections), the binary legs the same, the termination 36 and the series resistors 20, 896 in all. The unit's area of 10.9 um2 gives a unary section 391 um2 of rppd. With 16 fixed seeds at each of the four corners the schematic of this ladder gave a worst DNL of 0.33 LSB and a worst INL of 0.39 LSB (`signoff sim signoff/mazethresh.toml linearity --corner tt,slow,fast,slow_cold --schematic`).

## Switch-node capacitance

The table gives the wiring capacitance of each section's switch nodes, summed over both halves, from the capacitance-only extraction of the drawn ladder that the transient benches simulate (build/extracted/dac_ladder_merged.spice), with coupling capacitors counted in full at the node. The cap_cmim column is the bottom-node capacitor that the generator adds. The last column is the same sum on the first drawn ladder. Drain junctions come from the switch sizes above and are the same in both.

| section | top node wiring | bottom node wiring | cap_cmim | total | first drawn ladder |
|---|---|---|---|---|---|
| bit0 v+ | 4.2 fF | 10.4 fF | 4.3 fF | 18.9 fF | 50.0 fF |
| bit0 v- | 3.8 fF | 4.5 fF | none | 8.3 fF | 64.9 fF |
| bit1 v+ | 5.1 fF | 10.6 fF | 4.3 fF | 20.0 fF | 56.2 fF |
| bit1 v- | 4.7 fF | 4.6 fF | none | 9.3 fF | 66.2 fF |
| bit2 v+ | 5.6 fF | 11.0 fF | 4.3 fF | 20.9 fF | 55.9 fF |
| bit2 v- | 5.2 fF | 4.7 fF | none | 9.9 fF | 60.2 fF |
| bit3 v+ | 7.0 fF | 11.0 fF | 5.0 fF | 23.0 fF | 54.8 fF |
| bit3 v- | 6.6 fF | 4.9 fF | none | 11.5 fF | 58.9 fF |
| bit4 v+ | 8.6 fF | 12.0 fF | 6.1 fF | 26.7 fF | 41.6 fF |
| bit4 v- | 8.2 fF | 6.2 fF | none | 14.4 fF | 65.4 fF |
| termination | 4.7 fF | 4.5 fF | none | 9.2 fF | 39.4 fF |
| u1 to u7 v+ | 10.5 fF | 12.8 fF | 9.3 fF | 32.6 fF | 34.3 to 42.3 fF |
| u1 to u7 v- | 10.1 fF | 12.3 fF | 55.7 fF | 78.1 fF | 81.6 to 89.8 fF |

Every section carries less than on the first drawn ladder. The bottom node of a unary v+ section alone carries 12.8 fF against 11.9 to 13.4 fF there, because its drain reaches both the last segment and the cap over the vss rail.

## Rails and wiring

Each row of the array has a vdd rail on Metal1 to Metal4 and TopMetal2 above its PMOS switches and a vss rail on Metal1, Metal3 and Metal4 below its NMOS switches, every rail 4 um (vdd) or 6.2 um (vss) wide across the whole block, with its metals joined by via stacks at every column gap. The two vdd rails are strapped by 4 um TopMetal2 lines and the two vss rails by 2 um TopMetal1 lines at each of the 28 column gaps, and the pins span the rails. Every half-section reaches its rails through the same pattern: two 0.6 um Metal2 straps from the PMOS source bar, and the NMOS source bar directly on the rail.

On the resistive extraction at tt the effective resistance from the vdd pin to a PMOS source is 5.6 to 12.6 Ohm (median 6.0 Ohm) and from the vss pin to an NMOS source 3.3 to 5.0 Ohm (median 3.6 Ohm), each including the device's own source bar. The same pattern at every half-section makes most of it a common resistance in series with the switches. Shorting every wire resistor of one net in the extracted netlist at tt gives the share of each in the ladder's errors.

| wiring shorted | code-0 error | full-scale error |
|---|---|---|
| none (resistive view) | +0.053 LSB | -0.192 LSB |
| vdd net | +0.177 LSB | +0.047 LSB |
| vss net | -0.135 LSB | -0.320 LSB |
| every other net (arms, nodes, switch drains) | -0.089 LSB | -0.155 LSB |
| every wire | -0.153 LSB | -0.044 LSB |

The vdd wiring thus moves code 0 by -0.12 LSB and full scale by -0.24 LSB, the vss wiring by +0.19 and +0.13 LSB, and the rest by +0.14 and -0.04 LSB, inside the 0.3 LSB wiring budget each. These runs used the netlist of `signoff run signoff/ladder.toml`, ladder bench at tt, run again in plain ngspice with the resistors of one net set to 1 mOhm.

## Carry settling

Each of the seven binary-to-unary carries flips the five binary legs and one unary leg, and a released section returns C_top (VDD - V) - C_bottom V to its node, where V follows the output across the window. The switch-node capacitance that the carries release is therefore kept as low as the Ron budget allows, and the bottom-node caps set the balance.

| quantity | value |
|---|---|
| switch-node capacitance, all sections (table above) | 947 fF, 0.64 of the first drawn ladder's 1481 fF, against the 0.81 that 5 ns at every carry needed by the design review's estimate |
| balance of a v+ section | bottom node made up to 0.65 of the top drain's charge at 0.46 VDD |
| balance of a unary v- section | bottom node at 1.075 times the top node's time constant |
| balance of a binary v- section | no bottom cap |
| clock to switch gates | 0.63 to 0.75 ns at slow on the drawn gate lines, with the kept drivers (section below) |

The design review planned 2.8 ns for the ladder on the schematic and 1.7 ns for the drawn wiring. On the unit array the schematic is not the faster view, because the bottom caps are sized for the drawn switch nodes, whose wiring the schematic leaves out. The fourteen steps at slow, from the clock edge to 0.5 LSB:

| view | 31/32 up, down | 63/64 | 95/96 | 127/128 | 159/160 | 191/192 | 223/224 |
|---|---|---|---|---|---|---|---|
| schematic, landed drivers | 4.21, 4.07 ns | 4.08, 4.07 | 3.86, 4.04 | 3.49, 3.97 | 2.69, 3.87 | 0.89, 3.72 | 2.43, 3.49 |
| extracted, landed drivers | 4.51, 3.51 ns | 4.33, 3.21 | 3.56, 2.36 | 1.35, 1.53 | 2.81, 1.16 | 3.85, 2.91 | 4.92, 2.43 |
| extracted, kept drivers | 4.61, 4.32 ns | 4.43, 4.03 | 3.80, 3.66 | 2.64, 2.78 | 1.08, 1.39 | 2.80, 1.14 | 3.93, 2.33 |

The schematic row is from `signoff sim signoff/mazethresh.toml settling --corner slow --schematic`, the extracted row from the CI run of signoff/mazethresh.toml before the drivers were resized, and the kept row from `signoff sim signoff/mazethresh.toml settling --corner slow --samples 4` on the drivers of the section below. With the landed drivers the slowest step, 223 to 224 at slow, left 0.08 ns of the 5 ns, and took 5.02 ns in the first of the 4 fixed mismatch samples. With the kept ones the slowest is 31 to 32 in 4.61 ns, and the worst of the 4 samples 4.72 ns.

## Clock to switch gates

The gate delay bench (benches/gate_delay.sp) takes the time from the rising clock edge at the retimer's clk pin to each gate line crossing VDD/2, on every line and both edges, with the retimer and drivers as schematic and the ladder as its capacitance-only extraction. Its codes move one unary leg at a time and flip bits 4:0 between 01010 and 10101, so that the lines beside a switching line hold or switch the other way, and then step 223, 224 and 223. Each of the 24 lines carries 140 to 216 fF, of which 72 to 89 fF couples to each neighbouring line. Each cell below is the fastest and the slowest of the four edges of a leg (b and bb, rising and falling) over all the steps. Landed means the chains as they were sized in the note "dac_driver: b and bb crossing apart at the switch gates", and kept the chains of circuits/dac_driver.spice now, attempt N of the note "dac_driver: clock to switch gates on the drawn gate lines".

| leg | slow, landed | slow, kept | slow_cold, landed | slow_cold, kept |
|---|---|---|---|---|
| bit 0 | 0.946 to 1.630 ns | 0.637 to 0.669 ns | 0.918 to 1.596 ns | 0.632 to 0.692 ns |
| bit 1 | 1.212 to 1.376 | 0.638 to 0.681 | 1.171 to 1.369 | 0.626 to 0.701 |
| bit 2 | 0.880 to 1.178 | 0.636 to 0.682 | 0.838 to 1.152 | 0.620 to 0.701 |
| bit 3 | 0.847 to 0.990 | 0.639 to 0.683 | 0.814 to 0.991 | 0.627 to 0.702 |
| bit 4 | 0.745 to 0.873 | 0.634 to 0.671 | 0.722 to 0.879 | 0.630 to 0.692 |
| unary 1 (b5) | 0.660 to 0.717 | 0.698 to 0.754 | 0.652 to 0.732 | 0.675 to 0.761 |
| unary 2 (b6) | 0.644 to 0.674 | 0.641 to 0.669 | 0.642 to 0.692 | 0.640 to 0.686 |
| unary 3 (b7) | 0.649 to 0.680 | 0.648 to 0.679 | 0.646 to 0.697 | 0.645 to 0.696 |
| unary 4 (b8) | 0.651 to 0.683 | 0.686 to 0.745 | 0.647 to 0.698 | 0.679 to 0.751 |
| unary 5 (b9) | 0.655 to 0.685 | 0.632 to 0.650 | 0.652 to 0.701 | 0.634 to 0.672 |
| unary 6 (b10) | 0.656 to 0.688 | 0.632 to 0.654 | 0.652 to 0.704 | 0.635 to 0.675 |
| unary 7 (b11) | 0.652 to 0.694 | 0.636 to 0.689 | 0.650 to 0.710 | 0.639 to 0.707 |

The largest time between b and bb of a leg crossing VDD/2 on any one step, and the slowest 10 to 90 % edge of the leg's two lines:

| leg | skew, slow, landed | kept | skew, slow_cold, landed | kept | edge, slow, landed | kept |
|---|---|---|---|---|---|---|
| bit 0 | 685 ps | 30 ps | 680 ps | 30 ps | 1.565 ns | 0.198 ns |
| bit 1 | 306 | 20 | 283 | 23 | 1.557 | 0.194 |
| bit 2 | 312 | 18 | 330 | 21 | 1.104 | 0.200 |
| bit 3 | 173 | 17 | 183 | 20 | 0.781 | 0.196 |
| bit 4 | 120 | 16 | 123 | 18 | 0.578 | 0.180 |
| unary 1 | 40 | 54 | 37 | 66 | 0.368 | 0.385 |
| unary 2 | 25 | 24 | 26 | 26 | 0.299 | 0.303 |
| unary 3 | 25 | 26 | 26 | 27 | 0.304 | 0.302 |
| unary 4 | 27 | 59 | 28 | 58 | 0.310 | 0.449 |
| unary 5 | 26 | 2 | 27 | 3 | 0.315 | 0.174 |
| unary 6 | 28 | 3 | 29 | 4 | 0.321 | 0.181 |
| unary 7 | 63 | 36 | 58 | 33 | 0.321 | 0.202 |

The retimer takes 0.36 to 0.42 ns from the clock edge to q with the landed chains and up to 0.45 ns at slow and 0.47 ns at slow_cold with the kept ones, whose wide first stages load q more. The 0.5 ns budget is therefore missed on every leg with either sizing, and signoff/pending lists it. The kept binary chains hold b and bb within 16 to 30 ps and their edges within 0.2 ns. The narrow chains of unary legs 1 to 4 keep slower edges, and legs 1 and 4 cross b and bb 54 to 66 ps apart, because their drive is set for the settling of their own carries (see the note). The landed figures come from `signoff sim signoff/mazethresh.toml gate_delay --corner slow` and `--corner slow_cold` on the landed sizes (168 s and 171 s of CPU), the kept ones from `signoff sim signoff/mazethresh.toml gate_delay --corner slow,slow_cold` on the kept sizes.

## Supply feed

The lane feeds the IP through its grid, about 2 Ohm on each rail to a decoupled far end, and no block of the IP holds decoupling of its own. `make settling-feed` runs the settling steps at slow with the vdd and vss of mazethresh_top each fed through 2 Ohm, the stimulus cells on the far end, and adds a full-window step, 0 to 255 and back, each code held four periods. The figures below are its record, doc/records/settling_slow_feed.txt (drawn ladder's capacitance-only extraction, other blocks schematic, kept drivers).

| figure | value |
|---|---|
| static drop on each rail, codes held | 1.49 mV |
| largest droop of vdd over every step | 37.9 mV |
| largest rise of vss over every step | 37.8 mV |
| charge from vdd in the two periods after a full-window step up, beyond that of the two quiet periods after them | 3.36 pC |
| the same for the step down | 3.32 pC |

Every clock edge kicks dac_out on this feed, because the retimer's and drivers' switching moves the rails that the ladder divides. Each step's window therefore ends 0.5 ns before the next capturing edge, and its last 2 ns may stray by 0.1 LSB. No carry then stays within 0.5 LSB through the later clock edges of its hold: every one leaves the band last at the falling edge 15 ns after its capturing edge (15.22 to 15.29 ns), and the largest excursion after 1.5 ns is 0.86 to 5.00 LSB, against 4.61 ns and 0.33 to 5.47 LSB at slow on ideal rails (settling bench). A full-window step draws about 3.4 pC from vdd. The pair for PAM4 eye levels holds it with 152 pF of its own decoupling, and its crosstalk and idle rows judge the result on the same feed (datasheet, pair for PAM4 eye levels).

## Comparator input pair

The PMOS pair of cmp_strongarm sees at most 0.45 V of source-gate voltage at slow_cold. The table gives the PMOS at |Vgs| = 0.45 V with source and bulk tied.

| corner | gm/ID at L = 0.13 um (1/V) | ID/W at L = 0.13 um (uA/um) | gm/ID at L = 0.5 um (1/V) | ID/W at L = 0.5 um (uA/um) |
|---|---|---|---|---|
| tt | 18.1 | 1.91 | 15.0 | 0.93 |
| slow | 16.8 | 1.43 | 12.8 | 0.89 |
| fast | 17.6 | 3.18 | 15.1 | 1.37 |
| slow_cold | 35.6 | 0.063 | 29.3 | 0.18 |

At slow_cold the pair is in weak inversion, with gm/ID near 36 /V from |Vgs| = 0.3 V to 0.45 V at L = 0.13 um. Note that the 0.5 um device carries three times the current of the 0.13 um device at this bias, because the model gives the short device the higher threshold.

## Capacitance

Values are per um of gate width at |Vds| = VDD/2 for the drain quantities, L = 0.13 um.

| corner | NMOS cgg_on | NMOS cdd_off | NMOS cdd_shared | NMOS cdd_edge | PMOS cgg_on | PMOS cdd_off | PMOS cdd_shared | PMOS cdd_edge |
|---|---|---|---|---|---|---|---|---|
| tt | 1.99 | 0.89 | 0.65 | 0.59 | 1.65 | 0.73 | 0.54 | 0.45 |
| slow | 1.90 | 0.93 | 0.66 | 0.58 | 1.59 | 0.76 | 0.56 | 0.45 |
| fast | 2.09 | 0.86 | 0.64 | 0.60 | 1.72 | 0.70 | 0.53 | 0.46 |
| slow_cold | 1.94 | 0.91 | 0.66 | 0.59 | 1.62 | 0.75 | 0.55 | 0.46 |

All values are in fF/um. cdd_edge is the floor of any drain layout in this model, because the gate overlap and the gate-edge junction scale with the gate width and not with the drawn diffusion. A drain below 0.4 fF/um is therefore not reachable with these devices. The switch drains of the ladder should be budgeted at the cdd_shared values, 0.65 fF/um for the NMOS and 0.54 fF/um for the PMOS.

## Inverter delay

The inverter has Wn = 1 um and Wp = 2 um at L = 0.13 um. Delays are taken at VDD/2 and transitions from 20 % to 80 %.

| corner | FO1 tphl / tplh (ps) | FO4 tphl / tplh (ps) | FO8 tphl / tplh (ps) | FO4 fall / rise (ps) |
|---|---|---|---|---|
| tt | 27 / 25 | 49 / 47 | 77 / 77 | 71 / 77 |
| slow | 43 / 40 | 76 / 73 | 118 / 117 | 110 / 116 |
| fast | 18 / 17 | 34 / 32 | 55 / 52 | 51 / 52 |
| slow_cold | 43 / 39 | 72 / 69 | 110 / 109 | 103 / 110 |

The two delays are equal near Wp/Wn = 1.8 at every corner (inverter.csv holds 1.5, 2, 2.5 and 3 at fan-out 4). A chain of four FO4 stages takes about 0.3 ns at slow.

## Running

`make sizing` rebuilds the tables when scripts/sizing.py changes, and takes about 10 s. Each run keeps its deck and log in build/sizing/SWEEP_CORNER/ (run.sp, run.log and result.dat).
