Design review
=============

The plan was reviewed against the specification before design work began. Each
finding below was shown with a failing case, and the plan was changed before
any circuit was drawn. The last column names the bench, specification row or
test that covers the finding. Rows marked pending are listed in signoff/pending
with their reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An 8-bit binary ladder large enough to match over 16 seeds carries
       about 1.6 pF of resistor capacitance, and its released MSB section
       returns its charge through a 6R arm, so 127 to 128 settled in 9 to
       14 ns.
     - critical
     - Bits 7:5 thermometer coded into seven unary legs on the output, five
       binary legs below. RX and RY of a section have equal segment counts,
       switch drains are kept small and the NMOS-end drain capacitance is
       balanced against the PMOS end at mid-window.
     - settling bench (settle_rise, settle_fall at every corner, 31 to 32
       printed as well); the extracted ladder is pending.
   * - 2
     - At slow_cold the PMOS input pair has at most 0.45 V of source-gate
       voltage near the top of the window and stays undecided for more than
       9 ns.
     - critical
     - clk_cmp is held high for four cycles (a parameter of test_sar), with a
       decision budget of 30 ns at both ends of the window.
     - comparator bench (decide_low_ns, decide_high_ns) at slow_cold;
       testmode with a forced level above code 240.
   * - 3
     - A StrongARM with both outputs low at reset drives a NAND latch to
       Q = Q' = 1, so every reset reads as a 1.
     - major
     - NOR set-reset latch, which holds through reset.
     - comparator bench (held).
   * - 4
     - With inm behind a 20 kOhm gate and inp on the stiff DAC output,
       kickback gives 57 to 156 mV of offset that moves 84 LSB across the
       window.
     - major
     - inm gets about the source impedance of the DAC output: a pad-to-inm
       gate near 500 Ohm and a MIM capacitor near the output's effective
       capacitance.
     - testmode (offset and kickback figures at three levels, every corner).
   * - 5
     - Whole-LSB offset removal with an arbitrary calibration level uses the
       whole 1 LSB budget, and a little drift gives 2 LSB errors.
     - major
     - Superseded by case S1 below: the offset is removed as a voltage at
       the pad.
     - testmode; rtl-test.
   * - 6
     - With an offset of +3.8 LSB and a pad at DAC(254) + 0.5 LSB the search
       stops at 255 and returns a wrong code.
     - major
     - clipped is set when the search ends at 0 or 255. With the offset
       removed at the pad the whole range is reachable.
     - rtl-test.
   * - 7
     - rppd contact resistance (35 Ohm um per end, its own temperature
       coefficient) in segments of different lengths moved the major-carry
       step to -0.18 LSB at slow and 2.17 LSB at fast.
     - major
     - One drawn segment length for every resistor, values set by width and
       segment count.
     - linearity at every corner.
   * - 8
     - The series R next to the output at 112 um2 added as much DNL variance
       as the whole MSB leg.
     - major
     - Segmentation makes the series R insensitive, and the Monte Carlo
       includes them.
     - dnl_mismatch and inl_mismatch, 16 seeds.
   * - 9
     - One plain deck cannot load the offset that it measures, and the
       whole-circuit test-mode transient would run past the CI time.
     - major
     - testmode is a command bench in passes, reltol 1e-4 only where 0.5 LSB
       must be resolved, CPU time per bench recorded.
     - CPU times in the README; CI prints its wall time.
   * - 10
     - ss, 105 C, 1.08 V with rppd best case left a 0.17 % leg-to-series
       error against a 0.12 % budget.
     - minor
     - Ron absorbed at the middle of its spread over corners and crossings,
       systematic DNL budgeted at 0.15 LSB.
     - linearity at the crossings (pending until run).
   * - 11
     - d_cosim draws no current, so a mission path through the test logic
       would leave its current out of the power figure.
     - minor
     - The mission path is transistors only, and test_sar is idle in mission
       mode.
     - power bench (instantiates no logic).

Second review
-------------

A second reading of the plan found three more cases in the test mode. Each was
checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A ladder with DNL of +0.5 LSB from code 128 to 159 and -0.5 LSB at
       160, with a comparator offset of +10.74 LSB. Whole-code subtraction
       stores 10 and returns 156 for a pad at 155.4 LSB, where the direct
       transition is 154. The Icarus run of this case gave a worst error of
       8 LSB over 13 levels.
     - major
     - The offset is removed as a voltage at the pad. A calibration holds
       the trial at 128 and counts decisions, the tester finds the pad level
       at which they flip, and every later level is forced less the offset.
       result is the raw transition code.
     - rtl-test (the same case, 0 LSB with voltage removal); testmode at
       every corner.
   * - S2
     - Without mismatch the comparator's offset is near zero, so offset
       removal is never exercised, and mismatch moves the offset across the
       window by more than the 0.5 LSB budgeted for drift.
     - major
     - The project's row testmode_mismatch runs the test mode with two
       fixed-seed mismatch samples of every block. It misses the 1 LSB
       limit and stays open in signoff/pending with its figures.
     - testmode_mismatch (open).
   * - S3
     - The calibration took one decision, so a single noise sample of
       0.5 LSB could move the stored offset by a whole code.
     - major
     - Calibration counts CAL_DECISIONS = 32 decisions for each pad level.
       The input-referred noise is an estimate from a .noise run in the
       evaluation bias, 0.17 to 0.32 LSB per decision over the corners,
       and 10 to 20 averaged decisions keep the flip point within
       0.125 LSB.
     - the noise note in doc/notes; rtl-test with 0.3 LSB of noise.

Third review
------------

A review of the first transistor-level cut worked its corners, crossings and
mismatch through the benches and the arithmetic of the ladder. Each case below
was shown with a failing run, and the design was changed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The comparator's offset, bisected by the cmp_offset bench at tt with
       16 fixed seeds, had a sigma of 4.97, 2.93 and 2.01 LSB at the bottom,
       middle and top of the window and drifted 0.36 to 5.13 LSB from
       mid-window, over 0.5 LSB in 14 of 16 seeds. The wide tail switch let
       the pair run from strong inversion at the bottom of the window into
       weak inversion at the top. testmode_mismatch missed by 1 LSB.
     - critical
     - A current-limiting tail (3 um at l = 2 um, gate on clkb) and an
       input pair of 32 um at l = 0.35 um, so the pair's operating point
       and gain change little across the window. The drift is now 0.03 to
       0.23 LSB.
     - comparator_drift (cmp_offset, 16 seeds at tt); testmode_mismatch;
       the comparator rows at every corner and crossing.
   * - T2
     - linearity at ss, 1.08 V, 105 C with best-case rppd gave +0.231 LSB
       of systematic DNL at every unary carry and 0.523 LSB in the worst of
       16 fixed-seed samples. The binary switches' Ron was scaled by
       32/weight, so their deviation from the absorbed Ron took 2 to 16
       times a unary leg's share of the arm.
     - major
     - Binary switches at 35 sqrt(32/weight) Ohm, the termination as bit1,
       the drivers resized for the new gate loads, and the bottom node of
       every v+ section made up to 0.65 of its top drain's charge to keep
       the major carry short.
     - dnl_ron_crossing, inl_ron_crossing and monotonic_ron_crossing
       (16 seeds at ss_hot_bcs, signoff/crossings.toml); settling at every
       corner.
   * - T3
     - linearity at ff, 1.08 V, 105 C gave a code-0 error of +1.45 LSB and
       a full-scale error of +1.02 LSB, because a released unary section's
       PMOS leaked 271 nA into its arm while its NMOS took out 40 nA.
     - major
     - NMOS switches at l = 0.18 um, where the kit's lv NMOS leaks about
       half of what the PMOS feeds in, with the leakage budgeted beside
       the Ron spread.
     - code0_error_hot_low and fullscale_error_hot_low at ff_hot_low,
       sf_hot_low and fs_hot_low (signoff/crossings.toml).
   * - T4
     - dac_out's source resistance is R/4 of rppd, while the pad-to-inm
       path was 338 Ohm of rppd and a MOS gate of 51 to 281 Ohm, so the
       inm path was 0.90 to 1.29 of dac_out over the corners. The
       comparator's kick became an offset, and at fast +0.25 LSB at the
       bottom of the window read with the wrong sign.
     - major
     - The pad-to-inm gate is four times wider (13 to 70 Ohm) and its far
       rppd section twice as long, so rppd carries the path. It now tracks
       dac_out within 0.977 to 1.061 over the corners and the window.
     - comparator_decide_low and comparator_held at every corner; the
       comparator rows of signoff/crossings.toml; the corner-tracking note
       of test_mux.
   * - T5
     - benches/comparator.sp set its step times with .param inside a PWL,
       which plain ngspice rejects ("unknown parameter (s4)").
     - minor
     - Literal step times and brace expressions in the PWL sources.
     - the comparator deck as signoff assembles it, run in plain
       ngspice -b.
   * - T6
     - The first drawn array chained its unary Latin square in cyclic order
       with the binary section in the middle, which left 28 arm nodes at
       64 to 72 fF of wiring.
     - major
     - Zigzag order of the super-columns, the binary halves at the outer
       edges as point images, the unpaired series resistor in the centre
       column.
     - signoff run signoff/ladder.toml (extraction); the wiring note of the
       layout.
   * - T7
     - Floating dummy segments left nodes with no DC path in the extracted
       netlist, and a transient stalled with a singular matrix.
     - major
     - Every dummy is joined to the dummy ring, which is tied to the
       substrate.
     - the extracted netlist, every dummy on vss.
   * - T8
     - Magic extracts every switch finger as its own device (516 against
       50), and with its 423 nets of loose metal the settling bench on the
       extracted ladder had not finished after 25 minutes of CPU.
     - major
     - The benches simulate Magic's netlist with each switch's fingers
       merged into one device and the loose metal left out, and use the
       KLU solver.
     - layout/merge_fingers.py and its tests; the CI wall time.
   * - T9
     - The Verilog-A model decoded bits 7:5 with a nested analog function,
       and the OpenVAF build returned the wrong value for the nested call,
       so code 128 came out as three unary legs (0.5129 V against
       0.5506 V at 1.2 V).
     - major
     - No analog function in the model. The decode is written out line
       by line.
     - tests/test_model.py runs the compiled model over every code; the
       model row at every corner.
   * - T10
     - In the logic bench, comparators with 0.32 LSB of noise a decision,
       0.3 to 0.45 LSB of drift and one conversion a level returned 4 of
       3088 levels 2 codes from the direct transition, each for a pad
       0.02 of a step inside a code.
     - minor
     - The test procedure converts each level three times and takes the
       median code. test_sar is unchanged. The one-conversion set stays in
       the bench as a stress set, printed apart from the row.
     - logic_failures (comparators at 0.24 LSB, the current comparator's
       largest .noise estimate); stress_misses printed by the logic bench;
       the test-mode records of every corner.
   * - T11
     - The stock flow of test_sar with CTS_BUF_DISTANCE at 100 um closed
       timing, but its clock root buffer drove all 16 leaf buffers against
       the Liberty fanout limit of 8.
     - minor
     - CTS_BUF_DISTANCE at 50 um, three buffers in every clock path.
     - the flow bench's electrical report at slow and fast (read, not
       gated by a row); the clock-fanout note of test_sar.
   * - T12
     - On the extracted ladder, 128 to 127 settled in 3.14 ns at slow_cold
       and the glitch reached 5.34 pV s at fast, both over their stretch
       rows. Bit 4's v- top node ran 0.4 um from the v+ top nodes of bits
       0 and 1 (26 fF), so their rising edge lifted the released node to
       1.39 V, and its charge drained through the arm for several ns.
     - minor
     - The router keeps the lines of switch nodes that swing opposite ways
       at a carry 2 um apart, and the unary v- bottom nodes take 1.075
       times the top node's time constant for the top node's wiring.
     - settle_fast and glitch (stretch) at every corner; the attempts
       table of the ladder's wiring note.


Review of the drawn ladder
--------------------------

The signed-off ladder was read again against the die. Each case below was
shown with a run on the landed array, and the array was redrawn at the cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The ladder's static rows were judged on a capacitance-only
       extraction. The kit's resistive extraction of the same GDS gave
       code-0 errors of +12.1 to +14.7 LSB and full-scale errors of -5.3 to
       -6.2 LSB at the four corners. The rails were single 0.3 um Metal1
       lines 280 um long, fed from one pin each, and the arm wiring sat in
       series with the ratios.
     - critical
     - Each row's vdd rail is Metal1 to Metal4 and TopMetal2, each vss rail
       Metal1, Metal3 and Metal4, joined by via stacks at every column gap.
       The two vdd rails are strapped across the block on TopMetal2 and the
       two vss rails on TopMetal1 at every column gap, and the pins span the
       rails. Every half-section is wired alike, so its wiring adds to its
       switches' resistance.
     - signoff/ladder.toml extracts dac_ladder with wire resistance:
       code0_error and fullscale_error at every corner, and the own rows
       dnl, inl and monotonic over 256 codes on the same view.
   * - D2
     - The arms were drawn at one length in 23 widths, with the four arms
       of a section each at its own width. Every rppd 10 nm wider moved code
       0 by +0.657 LSB and full scale by -0.300 LSB, and the kit's corners
       vary sheet resistance only.
     - major
     - One unit segment everywhere (1.2 um by 9.05 um, R = 2 kOhm). Each arm
       is a string of units with at most one trim segment of the same width,
       the series R are two parallel strings of two units, and switch Ron
       takes up the rest.
     - the own rows width_bias_code0, width_bias_fullscale and
       width_bias_carry_dnl at every corner; the 16-seed linearity rows.
   * - D3
     - Between conversions the trial rested at the last result, so the first
       trial of the next conversion (128) could be a step of up to 128
       codes with one period to settle. A full-window step takes 10.4 ns at
       slow.
     - minor
     - test_sar parks the trial at 128 between conversions and after reset.
     - the logic bench checks the resting trial after conversions that end
       at 0 and at 255; testmode converts a level just below the 127/128
       transition right after a conversion that ended at 255.
   * - D4
     - A clean clone in a folder with an upper-case letter ended SIGNOFF
       FAIL. ngspice lower-cases the d_cosim model's sim_args, so the
       compiled test_sar was looked for under a lower-case path, and both
       test-mode passes ran with no logic.
     - major
     - The compiled logic is copied into each run folder under a lower-case
       relative name, and the bench stops at once when the co-simulation
       did not load.
     - a pytest case that loads test_sar through d_cosim from a folder with
       capitals; testmode at every corner.
   * - D5
     - Every binary-to-unary carry flips the five binary legs and one unary
       leg, but the rows held 127/128 alone. On the first drawn ladder 223
       to 224 settled in 5.92 ns at slow and 5.70 ns at slow_cold, 191 to
       192 in 5.19 ns and 31 to 32 in 5.00 ns, with glitch impulses up to
       16.9 pV s. A released section returns C_top (VDD - V) - C_bottom V,
       and the bottom-node caps balanced it at mid-window only.
     - critical
     - The unit array's switch nodes carry 0.64 of the first drawn ladder's
       capacitance, and the binary v- sections take no bottom cap, whose
       balance for the top's time constant had left 128 to 127 at 5.2 ns
       on the unit array.
     - the own rows settle_every_carry (every corner, gates) and
       glitch_every_carry (stretch, as the specification's glitch row),
       from the settling bench's fourteen carry steps.


Review of the unit array, by measurement
----------------------------------------

The landed unit array was run outside CI: every carry with fixed-seed mismatch, on the kit's
resistive extraction, on a supply feed and at the fast corner. Each case below was shown with
such a run, and the CI budget with the clean-clone run that preceded it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A clean-clone CI run took 2293 s on 8 cores and about 306 CPU-minutes. One test-mode
       run took about 25 minutes at tt, the linearity runs of two configurations about 80
       CPU-minutes, and the power run 17 minutes.
     - major
     - The time came out of the benches. Linearity is one DC sweep whose codes each start
       from the one before (18 s a run against 71 to 79 s). The test-mode passes relax the
       truncation test while only the clock tree and flip-flops move, and keep it tight
       through every edge that ends a bit and until the comparator has decided (779 s of CPU
       at tt against 1395 s, every result and calibration decision the same). Power and
       function cap their step at 1 ns, settling at 100 ps, cmp_offset at 0.2 ns, the
       observe gate reads one DC sweep and retimer_hold shares its bracket runs between its
       two searches. Every row, corner and sample is judged where it was.
     - .ci/run prints its wall time and the CPU time of every bench run, and doc/ci_budget.md
       keeps that table from one CI run.
   * - E2
     - At 127 to 128 the output dips, overshoots and decays with about 1.3 ns, and its tail
       peaked 0.06 LSB inside the 0.5 LSB band at tt, so a tail 15 % larger would have
       moved the tt figure from 0.86 ns to about 2.7 ns.
     - major
     - The settling bench prints for every carry step the settling to 0.5 LSB and to
       0.25 LSB and the tail's largest excursion after 1.5 ns, and the datasheet gives them
       at every corner and marks the tails within 0.1 LSB of the band.
     - pytest cases with an overshoot tail and an undershoot tail of known size, in both
       orders; the settling bench at every corner.
   * - E3
     - 223 to 224 at slow settled in 4.92 ns nominal and in 4.73 to 5.02 ns over 4 fixed
       mismatch samples, one over 5 ns. The gate lines carry 140 to 216 fF each, most of it
       to their neighbours, and clock to gate was 0.64 to 1.63 ns at slow with binary edges
       up to 1.57 ns.
     - critical
     - The binary chains take the drive of a unary leg and each unary leg's drive is set for
       its own carry (the driver's gate-lines note records the attempts). Every carry settles
       within 4.61 ns at slow nominal and 4.72 ns over the 4 samples. The 4.5 ns aim, the
       0.5 ns clock-to-gate budget and the major carry's 5 pV s glitch stretch row are
       missed and listed in signoff/pending.
     - the own row settle_every_carry_mismatch (4 samples at slow); the gate delay bench at
       slow and slow_cold; `make settling-rc`, the settling steps at slow on the resistive
       extraction, recorded in doc/records.
   * - E4
     - Every bench fed vdd and vss from ideal sources, and no block holds decoupling of its
       own, so the cost of the lane's feed was not known.
     - critical
     - `make settling-feed` runs the settling steps and a full-window step at slow with each
       rail fed through 2 Ohm, and prints the rails' droop and the charge of the step.
     - the record in doc/records and doc/sizing.md (supply feed); a record, not a row.
   * - E5
     - doc/crossings.md and doc/records/testmode.md were not run again on the unit array.
     - minor
     - `make crossings` and `make records` were run again on the unit array with the kept
       drivers, and their results replace the old ones.
     - doc/crossings.md, doc/records/testmode.md.
   * - E6
     - The SPICE continuation readers of the netlist check and the finger merge were two
       copies, and two tests of the settling measurement were the same but for their
       inputs.
     - minor
     - One reader serves both, and the two tests are one with two cases.
     - tests/test_merge_fingers.py, tests/test_netlist.py, tests/test_settling.py.
   * - E7
     - The datasheet did not name its supply; on 2 Ohm a rail every carry fails the settling row
       (settling-feed record).
     - major
     - Operating conditions name ideal rails at the macro's pins and the 2 Ohm case as failing.
     - the datasheet.

Review of the pair
------------------

The architecture review of the pair for PAM4 eye levels (its findings 20 to 23) was taken into the
pair as it was built, and the failures met while building it were each shown with a run. Finding 21
of that review concerns the skew rows of a drawn driver and retimer, which are not drawn yet, and is
not covered here. The figures are from `signoff run signoff/pair.toml` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - No block held decoupling and every bench fed vdd from an ideal source. A first pair with
       5 pF of decoupling on 2 Ohm feeds pulled each rail 51 mV at a full-window step and kicked
       both outputs by 2.6 LSB at idle clock edges (step deck at tt).
     - critical
     - The pair carries 152 pF of thin-oxide nmos between vdd and vss, sized from a full-window
       step's 3.4 pC and the feed's 4 Ohm loop: over the step deck vdd stays within 12 to 17 mV
       of its source, static drop included, and a droop is refilled with 0.6 ns. Every bench of
       the pair feeds each rail through 2 Ohm.
     - pair_crosstalk and pair_settling at every corner on the feed (worst 0.292 LSB and 4.91 ns,
       at slow), the idle stretch row, and `make settling-feed` for the single channel.
   * - P2
     - A pad shared by the two channels leaves the idle channel's inm network on it, and the
       observe-mode wait at slow_cold passes 3 us.
     - major
     - Each channel keeps its own pad, mux and comparator (padp, padn).
     - the pair's netlist. The pair's test mode was not run; the single channel's observe_gate and
       cmp_offset rows cover each channel's mux.
   * - P3
     - With c_n = 255 - c_p every pair step moved both channels and added two residues, and the
       common mode was said to stay within 0.25 LSB where it moves by 0.5 LSB.
     - major
     - The code map moves one channel by one code for each step of t. The settling row takes its
       steps through every carry, the opposite carry through both 127/128 is a stretch row, and the
       common-mode row allows 1 LSB.
     - pair_settling (worst 4.91 ns, p 31 to 32 at slow), pair_opposite_carry (3.61 ns),
       pair_common_mode (0.264 LSB), pytest cases of the code map.
   * - P4
     - 100 to 400 pF of decoupling left the idle kick at 0.98 to 1.00 LSB at tt, because the clock
       source's current into the clock pin returns through vss and its feed and moves both rails
       together.
     - major
     - A clock buffer in the pair with 3 um of gate on the pin drives both retimers (the pair's
       feed-kicks note). Its first cut, half as wide, took 44 ps more to the retimers at slow, and
       the worst carry then settled 53 ps inside 5 ns; it now settles 88 ps inside.
     - pair_idle (stretch, 0.43 to 0.55 LSB, missed at fast and listed in signoff/pending).
   * - P5
     - The step deck changed codes at the falling clock edge, 5 ns after the capturing edge, so the
       code pins' charge landed where the crosstalk is read and inside the idle span. The clock's
       own falling edge also reaches the pin exactly 5 ns after the rising one, with a 40 ps spike
       of about 0.3 LSB on both channels.
     - major
     - Codes change 0.5 ns after the rising edge, as from the lane's flip-flops; the idle span holds
       one period more than it measures; the crosstalk is the held channel's mean over 4.75 to
       5.25 ns, and the instantaneous reading is printed beside it.
     - pytest cases of the crosstalk window and the idle span with known answers; the step deck at
       every corner.
   * - P6
     - The first step deck of the pair took 20 minutes of CPU at tt, four times its share of the
       CI budget.
     - major
     - The deck sweeps t upward once through each carry, holds each step one period, keeps one idle
       span and runs at reltol 3e-4 with a 400 ps step cap (the pair's step-deck note): 368 s
       at tt alone.
     - doc/ci_budget.md, from the CI run.
   * - P7
     - The single channel's power bench took 725 s of CPU for a ramp of one code a clock.
     - minor
     - The ramp takes 17 codes a clock, crossing every carry in 160 ns, and reads about 6 % higher
       (1.126 mA against 1.063 mA at tt) because more legs switch a clock.
     - the supply_current row; doc/ci_budget.md.
