.subckt cmp_strongarm inp inm clk decision vdd vss

* clock inverter
* drives the tail and four reset gates
xmci_n clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xmci_p clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* tail
* A current-limiting device rather than a switch. With a wide switch the tail sat near
* VDD, and the pair ran from strong inversion at the bottom of the window into weak
* inversion at the top, so its offset moved with the common mode.
* long, limits the tail current
xmt tail clkb vdd vdd sg13_lv_pmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* input pair
* l = 0.35 um sits at the bottom of the kit's reverse short-channel dip in threshold.
* wide, more gain over the latch offset and half the vth spread
xm1 xp inp tail vdd sg13_lv_pmos w=32u l=0.35u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
xm2 xm inm tail vdd sg13_lv_pmos w=32u l=0.35u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u

* cross-coupled latch
* Its offset reaches the input divided by the pair's gain. Behind the current-limited
* tail that gain changes little across the window, so this area is enough.
* four times the minimum area
xm3 op om xp vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4 om op xm vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* four times the minimum area
xm5 op om vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm6 om op vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset switches
* minimum size, least load on the latch nodes
xmr1 xp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr2 xm clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr3 op clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmr4 om clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch output buffers
* The set-reset latch loads op and om through these inverters. Its own gates see a
* Miller swing that depends on the stored state, which gave a hysteresis of more
* than 0.3 mV when it hung on op and om directly.
* minimum size, light load on op and om
xmbp1_n opn op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbp1_p opn op vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbm1_n omn om vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbm1_p omn om vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pmos doubled for even edges into the nor latch
xmbp2_n reset opn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbp2_p reset opn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbm2_n set omn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbm2_p set omn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* nor set-reset latch
* stacked pmos three times the nmos for even edges
xmq_pa qa reset vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmq_pb q qb qa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmq_na q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmq_nb q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqb_pa qba set vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmqb_pb qb q qba vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmqb_na qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmqb_nb qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output buffer
* xmd loads qb as xmo1 loads q
xmo1_n qn q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmo1_p qn q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd_n qbn qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd_p qbn qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* drives the kit cell that reads the decision
xmo2_n decision qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo2_p decision qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends cmp_strongarm
