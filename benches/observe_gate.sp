observe_gate: pad-to-dac_out gate resistance in observe mode and the tester's wait

* each ac operating point starts from zero, as in the linearity bench. The dc points start from the
* one before, and reltol=1e-5 brings them to the same gate resistance as points from zero.
.option rshunt=1e12 noopiter reltol=1e-5

* tester pin on the pad, besides the pad's own capacitance
.param cpin=50p

vsupply vdd 0 {vdd}
vground vss 0 0

* code set as a voltage, held at 255 above it and decoded into retimer outputs from kit cells
vcode code 0 0
bclamp level 0 v = min(v(code), 255)
bq0 iq0 0 v = {vdd} * (floor((v(level) + 0.5) / 1) - 2 * floor((v(level) + 0.5) / 2))
bq1 iq1 0 v = {vdd} * (floor((v(level) + 0.5) / 2) - 2 * floor((v(level) + 0.5) / 4))
bq2 iq2 0 v = {vdd} * (floor((v(level) + 0.5) / 4) - 2 * floor((v(level) + 0.5) / 8))
bq3 iq3 0 v = {vdd} * (floor((v(level) + 0.5) / 8) - 2 * floor((v(level) + 0.5) / 16))
bq4 iq4 0 v = {vdd} * (floor((v(level) + 0.5) / 16) - 2 * floor((v(level) + 0.5) / 32))

* unary leg k is on from code 32 k
bq5 iq5 0 v = {vdd} * u(v(level) - 31.5)
bq6 iq6 0 v = {vdd} * u(v(level) - 63.5)
bq7 iq7 0 v = {vdd} * u(v(level) - 95.5)
bq8 iq8 0 v = {vdd} * u(v(level) - 127.5)
bq9 iq9 0 v = {vdd} * u(v(level) - 159.5)
bq10 iq10 0 v = {vdd} * u(v(level) - 191.5)
bq11 iq11 0 v = {vdd} * u(v(level) - 223.5)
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
xslicer out vss cap_cmim w=6.28u l=6.28u
cw_out out vss 10f

* observe mode from a tie cell, comparator held in reset
xtiehi obs_tie vdd vss sg13g2_tiehi
xobs observe obs_tie vdd vss sg13g2_buf_1
xtielo clk_tie vdd vss sg13g2_tielo
xclk clk_cmp clk_tie vdd vss sg13g2_buf_1

xmux observe out pad inm vdd vss test_mux
xcmp out inm clk_cmp decision vdd vss cmp_strongarm
cw_inm inm vss 5f
cw_clk_cmp clk_cmp vss 5f
cw_decision decision vss 3f
cw_pad pad vss 20f

* the tester's voltmeter draws nothing, so the pad is fed by a small current alone
ipad 0 pad dc 0 ac 1

.csparam supply=vdd
.csparam pin=cpin

.control
set num_threads=1
let step = 1u
let codes = 17
let r_gate = vector(codes)
let r_path = vector(codes)
let c_pad = vector(codes)
let pad_level = vector(2 * codes)
let out_level = vector(2 * codes)
let pad_low = 0
let out_low = 0
let pad_high = 0
let out_high = 0
let admittance = 0

* codes 0, 16, ..., 240 and 255, each with a small current out of and into the pad, and every
* point of the sweep started from the one before
dc ipad -1u 1u 2u vcode 0 256 16
if length(v(pad)) ne 2 * codes
  echo Error: the sweep did not give two points at each code
  quit 1
end
let pad_level = v(pad)
let out_level = v(out)
destroy

let index = 0
while index < codes
  let code = 16 * index
  if code gt 255
    let code = 255
  end
  let pad_low = pad_level[2 * index]
  let out_low = out_level[2 * index]
  let pad_high = pad_level[2 * index + 1]
  let out_high = out_level[2 * index + 1]
  if (pad_low le 0) or (out_low le 0) or (pad_high le 0) or (out_high le 0)
    echo Error: no operating point at code $&code
    quit 1
  end
  let r_gate[index] = ((pad_high - out_high) - (pad_low - out_low)) / (2 * step)
  let r_path[index] = (pad_high - pad_low) / (2 * step)
  if r_gate[index] le 0
    echo Error: no positive gate resistance at code $&code
    quit 1
  end

  * effective pad capacitance from the admittance at 100 khz
  let admittance = -1
  alter vcode dc = $&code
  ac lin 1 100k 100k
  let admittance = imag(1 / v(pad))
  destroy
  let c_pad[index] = admittance / (2 * pi * 100k)
  if c_pad[index] le 0
    echo Error: no positive pad capacitance at code $&code
    quit 1
  end
  let index = index + 1
end

let r_gate_low_kohm = r_gate[0] / 1k
let r_gate_mid_kohm = r_gate[8] / 1k
let r_gate_high_kohm = r_gate[16] / 1k
let r_gate_peak_kohm = vecmax(r_gate) / 1k
let r_path_peak_kohm = vecmax(r_path) / 1k
let c_pad_ff = vecmax(c_pad) / 1f

* single pole from the worst pad-to-ladder resistance, 255 LSB step down to 0.5 LSB
let wait_us = ln(2 * 255) * vecmax(r_path) * (pin + vecmax(c_pad)) / 1u
print r_gate_low_kohm r_gate_mid_kohm r_gate_high_kohm r_gate_peak_kohm r_path_peak_kohm c_pad_ff wait_us
.endc

.end
