* mazethresh_top: the five leaves, the slicer load and the estimated wire loads

.subckt mazethresh_top code0 code1 code2 code3 code4 code5 code6 code7
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 convert observe clk clk_cmp
+ pad out decision vdd vss

xretimer code0 code1 code2 code3 code4 code5 code6 code7
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 convert clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 vdd vss dac_retimer

xdriver q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 vdd vss dac_driver

xladder b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 out vdd vss dac_ladder

xmux observe out pad inm vdd vss test_mux
xcmp out inm clk_cmp decision vdd vss cmp_strongarm

* slicer preamp input, 60 fF
xslicer out vss cap_cmim w=6.28u l=6.28u

* wire estimates outside the drawn ladder, which carries its own out and gate wiring
cw_out_slicer out vss 10f
cw_clk clk vss 10f
cw_q0 q0 vss 2f
cw_qb0 qb0 vss 2f
cw_q1 q1 vss 2f
cw_qb1 qb1 vss 2f
cw_q2 q2 vss 2f
cw_qb2 qb2 vss 2f
cw_q3 q3 vss 2f
cw_qb3 qb3 vss 2f
cw_q4 q4 vss 2f
cw_qb4 qb4 vss 2f
cw_q5 q5 vss 2f
cw_qb5 qb5 vss 2f
cw_q6 q6 vss 2f
cw_qb6 qb6 vss 2f
cw_q7 q7 vss 2f
cw_qb7 qb7 vss 2f
cw_q8 q8 vss 2f
cw_qb8 qb8 vss 2f
cw_q9 q9 vss 2f
cw_qb9 qb9 vss 2f
cw_q10 q10 vss 2f
cw_qb10 qb10 vss 2f
cw_q11 q11 vss 2f
cw_qb11 qb11 vss 2f
cw_inm inm vss 5f
cw_pad pad vss 20f
cw_clk_cmp clk_cmp vss 5f
cw_decision decision vss 3f
.ends mazethresh_top
