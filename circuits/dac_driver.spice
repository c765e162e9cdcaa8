* dac_driver: inverter chains from the retimer outputs to the ladder switch gates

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

* inverter of an even number of fingers, drains between fingers
.subckt drv_inv a y vdd vss wn=1u wp=2.2u fingers=2
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} ad={wp*0.19u} as={wp/fingers*(0.68u+(fingers/2-1)*0.38u)}
+ pd={wp+fingers*0.38u} ps={2*(2*wp/fingers+0.68u)+(fingers/2-1)*(2*wp/fingers+0.76u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} ad={wn*0.19u} as={wn/fingers*(0.68u+(fingers/2-1)*0.38u)}
+ pd={wn+fingers*0.38u} ps={2*(2*wn/fingers+0.68u)+(fingers/2-1)*(2*wn/fingers+0.76u)}
.ends drv_inv

* the retimer's rising outputs lead their falling partners by 20 to 40 ps, so each chain
* delays its rising output by about as much, through the p over n of its two stages
.subckt drv_chain_narrow in out vdd vss wn1=0.5u wp1=1.1u wn2=1u wp2=2.2u
x1 in mid vdd vss drv_inv1 wn={wn1} wp={wp1}
x2 mid out vdd vss drv_inv2 wn={wn2} wp={wp2}
.ends drv_chain_narrow

* a line's rise and fall also slow by different amounts when the lines beside it switch the
* other way, so the wide chains of a leg have their own p over n each
.subckt drv_chain in out vdd vss wn1=1u wp1=2.2u wn2=4u wp2=8.8u fingers=4
x1 in mid vdd vss drv_inv wn={wn1} wp={wp1} fingers=2
x2 mid out vdd vss drv_inv wn={wn2} wp={wp2} fingers={fingers}
.ends drv_chain

.subckt dac_driver q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 vdd vss

* most of each gate line's capacitance couples to the lines beside it, which may switch the
* other way, so every binary leg gets the drive of a unary leg

* bit0, 15.4 um of switch gate, 140 fF of line on b0 and 183 fF on bb0
xb0 q0 b0 vdd vss drv_chain wn1=1.35u wp1=3.7u wn2=7.7u wp2=19.6u fingers=6
xbb0 qb0 bb0 vdd vss drv_chain wn1=3.8u wp1=6.95u wn2=14.3u wp2=36.4u fingers=8

* bit1, 21.7 um of switch gate, 191 fF of line on b1 and 199 fF on bb1
xb1 q1 b1 vdd vss drv_chain wn1=3.9u wp1=6.85u wn2=13.55u wp2=35.2u fingers=8
xbb1 qb1 bb1 vdd vss drv_chain wn1=3.9u wp1=6.85u wn2=13.55u wp2=35.2u fingers=8

* bit2, 30.5 um of switch gate, 188 fF of line on b2 and 196 fF on bb2
xb2 q2 b2 vdd vss drv_chain wn1=3.9u wp1=6.85u wn2=13.55u wp2=35.2u fingers=8
xbb2 qb2 bb2 vdd vss drv_chain wn1=3.9u wp1=6.85u wn2=13.55u wp2=35.2u fingers=8

* bit3, 43.4 um of switch gate, 184 fF of line on b3 and 192 fF on bb3
xb3 q3 b3 vdd vss drv_chain wn1=3.9u wp1=6.85u wn2=13.55u wp2=35.2u fingers=8
xbb3 qb3 bb3 vdd vss drv_chain wn1=3.9u wp1=6.85u wn2=13.55u wp2=35.2u fingers=8

* bit4, 61.3 um of switch gate, 181 fF of line on b4 and 190 fF on bb4
xb4 q4 b4 vdd vss drv_chain wn1=3.9u wp1=6.85u wn2=13.55u wp2=35.2u fingers=8
xbb4 qb4 bb4 vdd vss drv_chain wn1=3.9u wp1=6.85u wn2=13.55u wp2=35.2u fingers=8

* each unary leg switches at its own carry alone, with the five binary legs, so its drive is
* set for that carry. Legs 1 to 3 keep narrow chains because a fast unary edge slows the up
* steps of the low carries, and leg 4 is narrower still so that 127/128 settles within 3 ns.

* unary leg 1, 86.9 um of switch gate, 181 fF of line on b5 and 191 fF on bb5
xb5 q5 b5 vdd vss drv_chain_narrow wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb5 qb5 bb5 vdd vss drv_chain_narrow wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u

* unary leg 2, 86.9 um of switch gate, 178 fF of line on b6 and 192 fF on bb6
xb6 q6 b6 vdd vss drv_chain_narrow wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb6 qb6 bb6 vdd vss drv_chain_narrow wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u

* unary leg 3, 86.9 um of switch gate, 182 fF of line on b7 and 197 fF on bb7
xb7 q7 b7 vdd vss drv_chain_narrow wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u
xbb7 qb7 bb7 vdd vss drv_chain_narrow wn1=1.5u wp1=3.4u wn2=4.6u wp2=11.7u

* unary leg 4, 86.9 um of switch gate, 188 fF of line on b8 and 203 fF on bb8
xb8 q8 b8 vdd vss drv_chain_narrow wn1=1.05u wp1=2.4u wn2=3.2u wp2=8.2u
xbb8 qb8 bb8 vdd vss drv_chain_narrow wn1=1.05u wp1=2.4u wn2=3.2u wp2=8.2u

* unary leg 5, 86.9 um of switch gate, 195 fF of line on b9 and 209 fF on bb9
xb9 q9 b9 vdd vss drv_chain wn1=2.05u wp1=4.3u wn2=9.8u wp2=25.3u fingers=6
xbb9 qb9 bb9 vdd vss drv_chain wn1=3.45u wp1=6.15u wn2=11.95u wp2=30.95u fingers=6

* unary leg 6, 86.9 um of switch gate, 201 fF of line on b10 and 216 fF on bb10
xb10 q10 b10 vdd vss drv_chain wn1=2.05u wp1=4.3u wn2=9.8u wp2=25.3u fingers=6
xbb10 qb10 bb10 vdd vss drv_chain wn1=3.45u wp1=6.15u wn2=11.95u wp2=30.95u fingers=6

* unary leg 7, 86.9 um of switch gate, 188 fF of line on b11 and 216 fF on bb11
xb11 q11 b11 vdd vss drv_chain wn1=2.05u wp1=3.7u wn2=10.95u wp2=28.05u fingers=6
xbb11 qb11 bb11 vdd vss drv_chain wn1=3.45u wp1=6.15u wn2=10.95u wp2=28.05u fingers=6
.ends dac_driver
