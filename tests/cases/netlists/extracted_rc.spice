* dac_ladder, extracted by Magic
.subckt dac_ladder b0 bb0 out vdd vss
X0 vss__label26xt261 b0 bp0__a_9426_43326t4 vss sg13_lv_nmos ad=1.07p pd=7u as=0.6p ps=3.54u w=3.16u l=0.18u pre_layout=0
X1 bp0__a_9426_43326t0 n0 vss rppd l=12u w=4.77u b=0 postsim=1
Rfloat0 net_100_02_179_91 0 1e15
Rw0 out__label0xn0 out__label0xt13 21.8001
Rw1 vss__label26xt261 vss
+ 1.2k
Rw2 bp0__a_9426_43326t4 bp0__a_9426_43326t0 0.938797
Cw0 b0 bb0 2.48128e-14
Cw1 out__label0xn0 vss 1.5e-15
.ends
