ladder: code 0 and code 255 of dac_ladder alone, its gates driven by kit buffers

* each op starts from zero: without a shunt the rppd internal nodes leave the first newton matrix
* singular, as in the linearity bench
.option rshunt=1e12 noopiter

vsupply vdd 0 {vdd}
vground vss 0 0

* code source, then one kit buffer for every switch gate
vcode code 0 0
vcodeb codeb 0 {vdd}
xdrive_b0 b0 code vdd vss sg13g2_buf_1
xdrive_b1 b1 code vdd vss sg13g2_buf_1
xdrive_b2 b2 code vdd vss sg13g2_buf_1
xdrive_b3 b3 code vdd vss sg13g2_buf_1
xdrive_b4 b4 code vdd vss sg13g2_buf_1
xdrive_b5 b5 code vdd vss sg13g2_buf_1
xdrive_b6 b6 code vdd vss sg13g2_buf_1
xdrive_b7 b7 code vdd vss sg13g2_buf_1
xdrive_b8 b8 code vdd vss sg13g2_buf_1
xdrive_b9 b9 code vdd vss sg13g2_buf_1
xdrive_b10 b10 code vdd vss sg13g2_buf_1
xdrive_b11 b11 code vdd vss sg13g2_buf_1
xdrive_bb0 bb0 codeb vdd vss sg13g2_buf_1
xdrive_bb1 bb1 codeb vdd vss sg13g2_buf_1
xdrive_bb2 bb2 codeb vdd vss sg13g2_buf_1
xdrive_bb3 bb3 codeb vdd vss sg13g2_buf_1
xdrive_bb4 bb4 codeb vdd vss sg13g2_buf_1
xdrive_bb5 bb5 codeb vdd vss sg13g2_buf_1
xdrive_bb6 bb6 codeb vdd vss sg13g2_buf_1
xdrive_bb7 bb7 codeb vdd vss sg13g2_buf_1
xdrive_bb8 bb8 codeb vdd vss sg13g2_buf_1
xdrive_bb9 bb9 codeb vdd vss sg13g2_buf_1
xdrive_bb10 bb10 codeb vdd vss sg13g2_buf_1
xdrive_bb11 bb11 codeb vdd vss sg13g2_buf_1

xladder b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 out vdd vss dac_ladder

* slicer input and wire estimate
xslicer out vss cap_cmim w=6.27u l=6.27u
cwire out vss 20f

.control
set num_threads=1
* vectors made before the first analysis stay in the const plot through destroy
let supply = 0
let zero = 0
let full = 0
op
let supply = v(vdd)
let zero = v(out)
destroy
alter vcode dc = $&supply
alter vcodeb dc = 0
op
let full = v(out)
destroy
let lsb = supply / 1020
let code0_error_lsb = (zero - supply / 3) / lsb
let fullscale_error_lsb = (full - supply * 7 / 12) / lsb
print code0_error_lsb fullscale_error_lsb
.endc

.end
