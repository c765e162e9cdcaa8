.subckt test_mux observe dac pad inm vdd vss

* select buffer
* minimum size, drives only logic
xmsa_n obsb observe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsa_p obsb observe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsb_n obs obsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsb_p obs obsb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* break-before-make delay
* Four slow inverters (l = 0.5 um) set the dead time. Both gates are open for it on
* every change of observe, so the forced pad never meets dac_out.
xmd1_n d1 obs vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd1_p d1 obs vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd2_n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd2_p d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd3_n d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd3_p d3 d2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmd4_n obsd d3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd4_p obsd d3 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* dac gate enable, nand of obs and obsd
* small, the dac gate is small
xmga_na dena obs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmga_nb denb obsd dena vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmga_pa denb obs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmga_pb denb obsd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgb_n den denb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmgb_p den denb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* inm gate enable, nor of obs and obsd
* The nor pulls down hard and its buffers are wide, so that the wide inm gate is off
* before the dac gate turns on.
xmgc_pa iena obs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmgc_pb ienx obsd iena vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmgc_na ienx obs vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmgc_nb ienx obsd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmgd_n ienb ienx vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmgd_p ienb ienx vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmge_n ien ienb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmge_p ien ienb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* pad to dac gate
* Small, because it only serves the voltmeter: its off capacitance hangs on dac_out.
* The nmos is long (l = 0.5 um), where its threshold is lowest, to keep the gate
* conducting in the middle of the window at 1.08 V.
xmtd_n pad den dac vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtd_p pad denb dac vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* dummy of the dac gate on inm, held off
* The comparator kick is about ten millivolts of common mode, so the 5 fF that the
* off dac gate adds to dac_out alone gave 0.25 LSB of offset at the bottom of the
* window (fast).
xmtx_n pad vss inm vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtx_p pad vdd inm vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* pad to inm gate
* The pmos well sits on pad, which removes its body effect where the nmos is weakest.
* The nmos is long for the same reason as in the dac gate. Both are wide, so that the
* gate is at most 70 Ohm of the path at every corner and rppd, which tracks the ladder,
* carries the rest.
xmti_n pad ien mi vss sg13_lv_nmos w=96u l=0.5u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u
xmti_p pad ienb mi pad sg13_lv_pmos w=192u l=0.13u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u

* inm source network
* dac_out is a distributed RC network, 500 Ohm at DC and a fifth of that at 3 GHz,
* so a single capacitor on inm turned the comparator's kick into an offset of several
* LSB that moved across the window. These three sections were fitted to the impedance
* of dac_out at code 128 from 20 MHz to 30 GHz.
* far section about 170 Ohm, with the gate and the tester's 50 Ohm the ladder's 500
xri3 mi n2 vss rppd w=8u l=4.95u b=0
xci3 n2 vss cap_cmim w=48.2u l=48.2u
xri2 n2 n1 vss rppd w=4u l=2.5u b=0
xci2 n1 vss cap_cmim w=15.2u l=15.2u
xri1 n1 inm vss rppd w=8u l=1.85u b=0
xci1 inm vss cap_cmim w=9.7u l=9.7u

.ends test_mux
