* every way an rppd instance is written, beside devices that must keep their width
.subckt rppd_unit p n bn
xseg p n bn rppd w=1.91u l=12u b=0
.ends rppd_unit
.subckt dac_ladder a b out vdd vss
* xskip a out vss rppd w=1u l=12u
Xr2 a n1 vss RPPD l=12u
+ w=2.315e-06 b=0 postsim=1
xr3 n1 n2 vss rppd l = 12u w = 4.77u
xr4 n2 n3 vss rppd w={wunit} l=12u ; unit width from the caller
xr5 n3 n4 vss rppd params: l=12u w=3.265um
xu1 n4 out vss rppd_unit
xu2 n4 out vss rppd_unit
xm1 out a vss vss sg13_lv_nmos w=3.16u l=0.18u ng=1
xm2 out b vdd vdd sg13_lv_pmos w=7.7u l=0.13u ng=2
rwire a b 12.5
.ends dac_ladder
