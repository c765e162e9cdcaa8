mazethresh comparator bench: decision time and hold at both ends of the window
.include $ROOT/benches/dac_out_network.spice

* the ip supply alone on vdd_ip, stimulus cells on vdd
vdd_ip vdd_ip 0 {vdd}
vdd vdd 0 {vdd}

.param lsb='vdd/1020' low='vdd/3' high='vdd*7/12' step='lsb/8'

* comparator clock as test_sar drives it: 40 ns evaluation, 20 ns reset
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 110n {vdd}
+ 110.1n 0 130n 0 130.1n {vdd} 170n {vdd} 170.1n 0)
xclk_low clk_low clk_src vdd 0 sg13g2_buf_4
xclk_high clk_high clk_src vdd 0 sg13g2_buf_4
cw_clk_low clk_low 0 5f
cw_clk_high clk_high 0 5f

* mux held in convert mode by a tie cell
xtie obs_tie vdd 0 sg13g2_tielo
xobs observe obs_tie vdd 0 sg13g2_buf_1

* inp is below inm by a quarter LSB in the first and third evaluation, above it in
* the second; the inputs move 5 ns into each reset phase
vdac_low dac_src_low 0 pwl(0 {low-step} 55n {low-step} 56n {low+step} 115n {low+step} 116n {low-step})
vpad_low tester_low 0 pwl(0 {low+step} 55n {low+step} 56n {low-step} 115n {low-step} 116n {low+step})
vdac_high dac_src_high 0 pwl(0 {high-step} 55n {high-step} 56n {high+step} 115n {high+step} 116n {high-step})
vpad_high tester_high 0 pwl(0 {high+step} 55n {high+step} 56n {high-step} 115n {high-step} 116n {high+step})

* dac_out as the ladder drives it
xdac_low dac_src_low out_low 0 dac_out_network
xdac_high dac_src_high out_high 0 dac_out_network

* tester: 50 Ohm into 1 pF, 20 fF pad wire estimate
rt_low tester_low pad_low 50
ct_low pad_low 0 1p
cw_pad_low pad_low 0 20f
rt_high tester_high pad_high 50
ct_high pad_high 0 1p
cw_pad_high pad_high 0 20f

xmux_low observe out_low pad_low inm_low vdd_ip 0 test_mux
xcmp_low out_low inm_low clk_low dec_low vdd_ip 0 cmp_strongarm
xmux_high observe out_high pad_high inm_high vdd_ip 0 test_mux
xcmp_high out_high inm_high clk_high dec_high vdd_ip 0 cmp_strongarm

* decision into a kit cell, as test_sar reads it
xrd_low dec_low_buf dec_low vdd 0 sg13g2_buf_1
xrd_high dec_high_buf dec_high vdd 0 sg13g2_buf_1

.csparam supply=vdd

.control
set num_threads=1
option reltol=1e-4
save v(clk_low) v(clk_high) v(dec_low) v(dec_high)
tran 0.1n 190n
let half = supply/2

* decision time from the clock edge at the comparator
meas tran clk2_low when v(clk_low)=$&half rise=2
meas tran clk2_high when v(clk_high)=$&half rise=2
meas tran rise_low when v(dec_low)=$&half rise=1 from=60n
meas tran rise_high when v(dec_high)=$&half rise=1 from=60n

* the first and third evaluations must read 0, the second 1
meas tran first_low find v(dec_low) at=49n
meas tran first_high find v(dec_high) at=49n
meas tran second_low find v(dec_low) at=109n
meas tran second_high find v(dec_high) at=109n
meas tran third_low find v(dec_low) at=169n
meas tran third_high find v(dec_high) at=169n
let sign_low = (first_low lt half) and (second_low gt half) and (third_low lt half)
let sign_high = (first_high lt half) and (second_high gt half) and (third_high lt half)

* decision through the reset phase after the second evaluation
meas tran keep_low min v(dec_low) from=110n to=130n
meas tran keep_high min v(dec_high) from=110n to=130n

* a wrong sign reads as a decision time of 1 us
let decide_low_ns = 1000
let decide_high_ns = 1000
if sign_low
  let decide_low_ns = (rise_low - clk2_low)*1e9
end
if sign_high
  let decide_high_ns = (rise_high - clk2_high)*1e9
end
let held = sign_low and sign_high and (keep_low gt 0.9*supply) and (keep_high gt 0.9*supply)
print decide_low_ns decide_high_ns held
.endc
.end
