ladder_linearity: static transfer of dac_ladder alone over all 256 codes, its gates driven by kit buffers

* without a shunt the rppd internal nodes leave the first newton matrix singular, as in the
* linearity bench
.option rshunt=1e12 noopiter

vsupply vdd 0 {vdd}
vground vss 0 0

* code swept as a voltage, decoded into legs ahead of the kit buffers
vcode code 0 0
bq0 iq0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bq1 iq1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bq2 iq2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bq3 iq3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bq4 iq4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bq5 iq5 0 v = {vdd} * u(v(code) - 31.5)
bq6 iq6 0 v = {vdd} * u(v(code) - 63.5)
bq7 iq7 0 v = {vdd} * u(v(code) - 95.5)
bq8 iq8 0 v = {vdd} * u(v(code) - 127.5)
bq9 iq9 0 v = {vdd} * u(v(code) - 159.5)
bq10 iq10 0 v = {vdd} * u(v(code) - 191.5)
bq11 iq11 0 v = {vdd} * u(v(code) - 223.5)
bqb0 iqb0 0 v = {vdd} - v(iq0)
bqb1 iqb1 0 v = {vdd} - v(iq1)
bqb2 iqb2 0 v = {vdd} - v(iq2)
bqb3 iqb3 0 v = {vdd} - v(iq3)
bqb4 iqb4 0 v = {vdd} - v(iq4)
bqb5 iqb5 0 v = {vdd} - v(iq5)
bqb6 iqb6 0 v = {vdd} - v(iq6)
bqb7 iqb7 0 v = {vdd} - v(iq7)
bqb8 iqb8 0 v = {vdd} - v(iq8)
bqb9 iqb9 0 v = {vdd} - v(iq9)
bqb10 iqb10 0 v = {vdd} - v(iq10)
bqb11 iqb11 0 v = {vdd} - v(iq11)
xdrive_b0 b0 iq0 vdd vss sg13g2_buf_1
xdrive_b1 b1 iq1 vdd vss sg13g2_buf_1
xdrive_b2 b2 iq2 vdd vss sg13g2_buf_1
xdrive_b3 b3 iq3 vdd vss sg13g2_buf_1
xdrive_b4 b4 iq4 vdd vss sg13g2_buf_1
xdrive_b5 b5 iq5 vdd vss sg13g2_buf_1
xdrive_b6 b6 iq6 vdd vss sg13g2_buf_1
xdrive_b7 b7 iq7 vdd vss sg13g2_buf_1
xdrive_b8 b8 iq8 vdd vss sg13g2_buf_1
xdrive_b9 b9 iq9 vdd vss sg13g2_buf_1
xdrive_b10 b10 iq10 vdd vss sg13g2_buf_1
xdrive_b11 b11 iq11 vdd vss sg13g2_buf_1
xdrive_bb0 bb0 iqb0 vdd vss sg13g2_buf_1
xdrive_bb1 bb1 iqb1 vdd vss sg13g2_buf_1
xdrive_bb2 bb2 iqb2 vdd vss sg13g2_buf_1
xdrive_bb3 bb3 iqb3 vdd vss sg13g2_buf_1
xdrive_bb4 bb4 iqb4 vdd vss sg13g2_buf_1
xdrive_bb5 bb5 iqb5 vdd vss sg13g2_buf_1
xdrive_bb6 bb6 iqb6 vdd vss sg13g2_buf_1
xdrive_bb7 bb7 iqb7 vdd vss sg13g2_buf_1
xdrive_bb8 bb8 iqb8 vdd vss sg13g2_buf_1
xdrive_bb9 bb9 iqb9 vdd vss sg13g2_buf_1
xdrive_bb10 bb10 iqb10 vdd vss sg13g2_buf_1
xdrive_bb11 bb11 iqb11 vdd vss sg13g2_buf_1

xladder b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 out vdd vss dac_ladder

* slicer input and wire estimate
xslicer out vss cap_cmim w=6.27u l=6.27u
cwire out vss 20f

.control
set num_threads=1
set wr_singlescale
dc vcode 0 255 1
wrdata linearity.dat v(out)
.endc

.end
