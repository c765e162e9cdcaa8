* three rppd and cap_cmim sections that follow the ladder's impedance at code 128
* (500 Ohm at DC, distributed above 30 MHz), then the slicer cap_cmim and the 20 fF
* wire estimate
.subckt dac_out_network source out vss
xr3 source d2 vss rppd w=4u l=3.58u b=0
xc3 d2 vss cap_cmim w=48.2u l=48.2u
xr2 d2 d1 vss rppd w=4u l=2.5u b=0
xc2 d1 vss cap_cmim w=15.2u l=15.2u
xr1 d1 out vss rppd w=8u l=1.85u b=0
xc1 out vss cap_cmim w=6.8u l=6.8u
xsl out vss cap_cmim w=6.28u l=6.28u
cw_out out vss 20f
.ends dac_out_network
