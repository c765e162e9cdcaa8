* dac_driver: matched inverter chains from the retimer outputs to the ladder switch gates

* first stage, one finger
.subckt drv_inv1 a y vdd vss wn=0.5u wp=1.1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
.ends drv_inv1

* gate driver, two fingers on a shared drain
.subckt drv_inv2 a y vdd vss wn=1u wp=2.2u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=2 ad={wp*0.19u} as={wp*0.34u} pd={wp+0.76u} ps={2*wp+1.36u}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=2 ad={wn*0.19u} as={wn*0.34u} pd={wn+0.76u} ps={2*wn+1.36u}
.ends drv_inv2

* the retimer's rising outputs lead their falling partners by 20 to 40 ps, so each chain
* delays its rising output by about as much, through the p over n of its two stages
.subckt drv_chain in out vdd vss wn1=0.5u wp1=1.1u wn2=1u wp2=2.2u
x1 in mid vdd vss drv_inv1 wn={wn1} wp={wp1}
x2 mid out vdd vss drv_inv2 wn={wn2} wp={wp2}
.ends drv_chain

.subckt dac_driver q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 vdd vss

* bit0, 15.4 um of switch gate a line
xb0 q0 b0 vdd vss drv_chain wn1=0.35u wp1=0.8u wn2=1.05u wp2=2.0u
xbb0 qb0 bb0 vdd vss drv_chain wn1=0.35u wp1=0.8u wn2=1.05u wp2=2.0u

* bit1, 21.7 um
xb1 q1 b1 vdd vss drv_chain wn1=0.4u wp1=0.9u wn2=1.45u wp2=2.8u
xbb1 qb1 bb1 vdd vss drv_chain wn1=0.4u wp1=0.9u wn2=1.45u wp2=2.8u

* bit2, 30.5 um
xb2 q2 b2 vdd vss drv_chain wn1=0.6u wp1=1.3u wn2=1.8u wp2=4.0u
xbb2 qb2 bb2 vdd vss drv_chain wn1=0.6u wp1=1.3u wn2=1.8u wp2=4.0u

* bit3, 43.4 um
xb3 q3 b3 vdd vss drv_chain wn1=0.8u wp1=1.8u wn2=2.5u wp2=5.6u
xbb3 qb3 bb3 vdd vss drv_chain wn1=0.8u wp1=1.8u wn2=2.5u wp2=5.6u

* bit4, 61.3 um
xb4 q4 b4 vdd vss drv_chain wn1=1.1u wp1=2.4u wn2=3.4u wp2=8.2u
xbb4 qb4 bb4 vdd vss drv_chain wn1=1.1u wp1=2.4u wn2=3.4u wp2=8.2u

* unary legs, 86.9 um
xb5 q5 b5 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb5 qb5 bb5 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xb6 q6 b6 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb6 qb6 bb6 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xb7 q7 b7 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb7 qb7 bb7 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xb8 q8 b8 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb8 qb8 bb8 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xb9 q9 b9 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb9 qb9 bb9 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xb10 q10 b10 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb10 qb10 bb10 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xb11 q11 b11 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb11 qb11 bb11 vdd vss drv_chain wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
.ends dac_driver
