* mazethresh_pair: two channels for one differential slicer threshold, t = v(outp) - v(outn)

* both channels from the retimer outputs on: drivers, ladders, slicer loads, test muxes, comparators and
* the pair's decoupling. The static deck drives this part directly, as the single channel's static deck
* drives the drivers, because the retimers' latches hold no state of their own in a DC sweep.
.subckt mazethresh_pair_core
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11
+ qbp0 qbp1 qbp2 qbp3 qbp4 qbp5 qbp6 qbp7 qbp8 qbp9 qbp10 qbp11
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11
+ qbn0 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10 qbn11
+ observep observen clk_cmpp clk_cmpn padp padn outp outn decisionp decisionn vdd vss

* channel p
xdriver_p qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11
+ qbp0 qbp1 qbp2 qbp3 qbp4 qbp5 qbp6 qbp7 qbp8 qbp9 qbp10 qbp11
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11
+ bbp0 bbp1 bbp2 bbp3 bbp4 bbp5 bbp6 bbp7 bbp8 bbp9 bbp10 bbp11 vdd vss dac_driver
xladder_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11
+ bbp0 bbp1 bbp2 bbp3 bbp4 bbp5 bbp6 bbp7 bbp8 bbp9 bbp10 bbp11 outp vdd vss dac_ladder
xmux_p observep outp padp inmp vdd vss test_mux
xcmp_p outp inmp clk_cmpp decisionp vdd vss cmp_strongarm
* the slicer preamp's positive reference input, 60 fF
xslicer_p outp vss cap_cmim w=6.28u l=6.28u

* channel n
xdriver_n qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11
+ qbn0 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10 qbn11
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11
+ bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 bbn7 bbn8 bbn9 bbn10 bbn11 vdd vss dac_driver
xladder_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11
+ bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 bbn7 bbn8 bbn9 bbn10 bbn11 outn vdd vss dac_ladder
xmux_n observen outn padn inmn vdd vss test_mux
xcmp_n outn inmn clk_cmpn decisionn vdd vss cmp_strongarm
* the slicer preamp's negative reference input, 60 fF
xslicer_n outn vss cap_cmim w=6.28u l=6.28u

* decoupling, 152 pF of thin-oxide nmos in inversion (12.7 fF/um2, eight times cap_cmim's density)
* A full-window step of one channel draws 3.4 pC from it, and the 4 Ohm loop of the lane's feed refills it
* with 0.6 ns. More decoupling holds the droop lower but refills it slower, and the held channel then
* carries the droop further into the next 5 ns.
xdecap1 vss vdd vss vss sg13_lv_nmos w=1000u l=4u ng=100 ad=170p as=173p pd=1034u ps=1055u
xdecap2 vss vdd vss vss sg13_lv_nmos w=1000u l=4u ng=100 ad=170p as=173p pd=1034u ps=1055u
xdecap3 vss vdd vss vss sg13_lv_nmos w=1000u l=4u ng=100 ad=170p as=173p pd=1034u ps=1055u

* wire estimates outside the drawn ladders, as in mazethresh_top, one set a channel
cw_outp_slicer outp vss 10f
cw_outn_slicer outn vss 10f
cw_qp0 qp0 vss 2f
cw_qbp0 qbp0 vss 2f
cw_qp1 qp1 vss 2f
cw_qbp1 qbp1 vss 2f
cw_qp2 qp2 vss 2f
cw_qbp2 qbp2 vss 2f
cw_qp3 qp3 vss 2f
cw_qbp3 qbp3 vss 2f
cw_qp4 qp4 vss 2f
cw_qbp4 qbp4 vss 2f
cw_qp5 qp5 vss 2f
cw_qbp5 qbp5 vss 2f
cw_qp6 qp6 vss 2f
cw_qbp6 qbp6 vss 2f
cw_qp7 qp7 vss 2f
cw_qbp7 qbp7 vss 2f
cw_qp8 qp8 vss 2f
cw_qbp8 qbp8 vss 2f
cw_qp9 qp9 vss 2f
cw_qbp9 qbp9 vss 2f
cw_qp10 qp10 vss 2f
cw_qbp10 qbp10 vss 2f
cw_qp11 qp11 vss 2f
cw_qbp11 qbp11 vss 2f
cw_qn0 qn0 vss 2f
cw_qbn0 qbn0 vss 2f
cw_qn1 qn1 vss 2f
cw_qbn1 qbn1 vss 2f
cw_qn2 qn2 vss 2f
cw_qbn2 qbn2 vss 2f
cw_qn3 qn3 vss 2f
cw_qbn3 qbn3 vss 2f
cw_qn4 qn4 vss 2f
cw_qbn4 qbn4 vss 2f
cw_qn5 qn5 vss 2f
cw_qbn5 qbn5 vss 2f
cw_qn6 qn6 vss 2f
cw_qbn6 qbn6 vss 2f
cw_qn7 qn7 vss 2f
cw_qbn7 qbn7 vss 2f
cw_qn8 qn8 vss 2f
cw_qbn8 qbn8 vss 2f
cw_qn9 qn9 vss 2f
cw_qbn9 qbn9 vss 2f
cw_qn10 qn10 vss 2f
cw_qbn10 qbn10 vss 2f
cw_qn11 qn11 vss 2f
cw_qbn11 qbn11 vss 2f
cw_inmp inmp vss 5f
cw_inmn inmn vss 5f
cw_padp padp vss 20f
cw_padn padn vss 20f
cw_clk_cmpp clk_cmpp vss 5f
cw_clk_cmpn clk_cmpn vss 5f
cw_decisionp decisionp vss 3f
cw_decisionn decisionn vss 3f
.ends mazethresh_pair_core

* clock buffer, so that the retimers' clock current flows in the pair's decoupling and not through the
* lane's feed, where it moves both rails at once and both outputs with them
.subckt pair_clock_buffer clk clk_int vdd vss
* input stage: 3 um of gate on the clock pin, about 4 fF. At half these widths the buffer took 184 ps from
* the pin to clk_int at slow, 44 ps more, which the carries' settling from the pin could not spare
xn1 mid clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 mid clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* output stage: two retimer clock inputs and the 20 fF spine, fan-out near 3
xn2 clk_int mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
xp2 clk_int mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
.ends pair_clock_buffer

* the pair: the clock buffer, each channel's retimer, then the core
.subckt mazethresh_pair
+ codep0 codep1 codep2 codep3 codep4 codep5 codep6 codep7
+ coden0 coden1 coden2 coden3 coden4 coden5 coden6 coden7
+ trialp0 trialp1 trialp2 trialp3 trialp4 trialp5 trialp6 trialp7
+ trialn0 trialn1 trialn2 trialn3 trialn4 trialn5 trialn6 trialn7
+ convertp convertn observep observen clk clk_cmpp clk_cmpn
+ padp padn outp outn decisionp decisionn vdd vss

xretimer_p codep0 codep1 codep2 codep3 codep4 codep5 codep6 codep7
+ trialp0 trialp1 trialp2 trialp3 trialp4 trialp5 trialp6 trialp7 convertp clk_int
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11
+ qbp0 qbp1 qbp2 qbp3 qbp4 qbp5 qbp6 qbp7 qbp8 qbp9 qbp10 qbp11 vdd vss dac_retimer

xretimer_n coden0 coden1 coden2 coden3 coden4 coden5 coden6 coden7
+ trialn0 trialn1 trialn2 trialn3 trialn4 trialn5 trialn6 trialn7 convertn clk_int
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11
+ qbn0 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10 qbn11 vdd vss dac_retimer

xcore qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11
+ qbp0 qbp1 qbp2 qbp3 qbp4 qbp5 qbp6 qbp7 qbp8 qbp9 qbp10 qbp11
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11
+ qbn0 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10 qbn11
+ observep observen clk_cmpp clk_cmpn padp padn outp outn decisionp decisionn vdd vss mazethresh_pair_core

xclock_buffer clk clk_int vdd vss pair_clock_buffer

* the clock pin's wire, and the spine to both retimers at twice the single channel's estimate
cw_clk clk vss 5f
cw_clk_int clk_int vss 20f
.ends mazethresh_pair
