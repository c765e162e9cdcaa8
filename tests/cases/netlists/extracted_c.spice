* dac_ladder, extracted by Magic
.subckt dac_ladder b0 bb0 out vdd vss
X0 vss b0 bp0 vss sg13_lv_nmos ad=1.07p pd=7u as=0.6p ps=3.54u w=3.16u l=0.18u pre_layout=0
X1 bp0 n0 vss rppd l=12u w=4.77u b=0 postsim=1
Rfloat0 net_100_02_179_91 0 1e15
Cw0 b0 bb0 2.48128e-14
Cw1 out vss 1.5e-15
.ends
