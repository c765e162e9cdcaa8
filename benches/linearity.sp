linearity: static transfer of dac_driver and dac_ladder over all 256 codes

* without a shunt the rppd internal nodes leave the first newton matrix singular, and skipping the
* plain newton try at the first point saves its failed iterations before gmin stepping. Each later
* code starts from the one before.
.option rshunt=1e12 noopiter

vsupply vdd 0 {vdd}
vground vss 0 0

* code swept as a voltage, decoded into retimer outputs from kit cells
vcode code 0 0
bq0 iq0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bq1 iq1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bq2 iq2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bq3 iq3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bq4 iq4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

* unary leg k is on from code 32 k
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

xcq0 q0 iq0 vdd vss sg13g2_buf_1
xcq1 q1 iq1 vdd vss sg13g2_buf_1
xcq2 q2 iq2 vdd vss sg13g2_buf_1
xcq3 q3 iq3 vdd vss sg13g2_buf_1
xcq4 q4 iq4 vdd vss sg13g2_buf_1
xcq5 q5 iq5 vdd vss sg13g2_buf_1
xcq6 q6 iq6 vdd vss sg13g2_buf_1
xcq7 q7 iq7 vdd vss sg13g2_buf_1
xcq8 q8 iq8 vdd vss sg13g2_buf_1
xcq9 q9 iq9 vdd vss sg13g2_buf_1
xcq10 q10 iq10 vdd vss sg13g2_buf_1
xcq11 q11 iq11 vdd vss sg13g2_buf_1
xcqb0 qb0 iqb0 vdd vss sg13g2_buf_1
xcqb1 qb1 iqb1 vdd vss sg13g2_buf_1
xcqb2 qb2 iqb2 vdd vss sg13g2_buf_1
xcqb3 qb3 iqb3 vdd vss sg13g2_buf_1
xcqb4 qb4 iqb4 vdd vss sg13g2_buf_1
xcqb5 qb5 iqb5 vdd vss sg13g2_buf_1
xcqb6 qb6 iqb6 vdd vss sg13g2_buf_1
xcqb7 qb7 iqb7 vdd vss sg13g2_buf_1
xcqb8 qb8 iqb8 vdd vss sg13g2_buf_1
xcqb9 qb9 iqb9 vdd vss sg13g2_buf_1
xcqb10 qb10 iqb10 vdd vss sg13g2_buf_1
xcqb11 qb11 iqb11 vdd vss sg13g2_buf_1

xdriver q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 vdd vss dac_driver

xladder b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 out vdd vss dac_ladder

* slicer input and wire estimate
xslicer out vss cap_cmim w=6.27u l=6.27u
cwire out vss 10f

.control
set num_threads=1
set wr_singlescale
dc vcode 0 255 1
wrdata linearity.dat v(out)
.endc

.end
