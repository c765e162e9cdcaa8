mazethresh comparator offset bench: offset at both ends of the window and at mid-window
.include $ROOT/benches/dac_out_network.spice

* the ip supply alone on vdd_ip, stimulus cells on vdd
vdd_ip vdd_ip 0 {vdd}
vdd vdd 0 {vdd}

* comparator clock as test_sar drives it: 40 ns evaluation, 20 ns reset
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 39.9n 60n)
xclk clk clk_src vdd 0 sg13g2_buf_4
cw_clk clk 0 5f

* mux held in convert mode by a tie cell
xtie obs_tie vdd 0 sg13g2_tielo
xobs observe obs_tie vdd 0 sg13g2_buf_1

* both levels are set from the control block in each evaluation's last nanosecond
vdac dac_src 0 dc 0.6
vtester tester 0 dc 0.6

* dac_out as the ladder drives it
xdac dac_src out 0 dac_out_network

* tester: 50 Ohm into 1 pF, 20 fF pad wire estimate
rt tester pad 50
ct pad 0 1p
cw_pad pad 0 20f

xmux observe out pad inm vdd_ip 0 test_mux
xcmp out inm clk dec vdd_ip 0 cmp_strongarm

* decision into a kit cell, as test_sar reads it
xrd dec_buf dec vdd 0 sg13g2_buf_1

.csparam supply=vdd

.control
set num_threads=1
option reltol=1e-4
save v(dec_buf)

let lsb = supply/1020
let half = supply/2
let span = 16*lsb
let trials = 11
let settle = 2
let level = vector(3)
let level[0] = supply/3 + 2*lsb
let level[1] = supply/3 + 128*lsb
let level[2] = supply*7/12 - 2*lsb
let offset = vector(3)

* bisection on inp - inm, one evaluation a trial, after settle cycles at each level
let m = 0
let k = 0 - settle
let low = 0 - span
let high = span
let diff = 0
let top = level[0] + diff/2
let bottom = level[0] - diff/2
alter vdac dc = $&top
alter vtester dc = $&bottom
let when = 49n
stop when time = $&when
tran 0.1n 2400n 0 0.2n

while m < 3
  let n = length(time) - 1
  let now = time[n]
  if abs(now - when) gt 0.5n
    echo Error: the transient stopped at $&now, not at $&when
    quit 1
  end
  let seen = v(dec_buf)[n]
  if (seen gt 0.1*supply) and (seen lt 0.9*supply)
    echo Error: undecided evaluation at level $&m trial $&k
    quit 1
  end
  if k ge 0
    if seen gt half
      let high = diff
    else
      let low = diff
    end
  end
  let k = k + 1

  * a flip outside the span leaves one bound where it started
  if k eq trials
    if (low lt 0.001*lsb - span) or (high gt span - 0.001*lsb)
      echo Error: no flip within 16 LSB at level $&m
      quit 1
    end
    let offset[m] = (low + high)/2/lsb
    let m = m + 1
    let k = 0 - settle
    let low = 0 - span
    let high = span
  end

  if m lt 3
    let diff = 0
    if k ge 0
      let diff = (low + high)/2
    end
    let top = level[m] + diff/2
    let bottom = level[m] - diff/2
    alter vdac dc = $&top
    alter vtester dc = $&bottom
    let when = when + 60n
    delete all
    stop when time = $&when
    resume
  end
end

let offset_low_lsb = offset[0]
let offset_mid_lsb = offset[1]
let offset_high_lsb = offset[2]
let drift_low = abs(offset_low_lsb - offset_mid_lsb)
let drift_high = abs(offset_high_lsb - offset_mid_lsb)
let drift_peak_lsb = drift_low
if drift_high gt drift_low
  let drift_peak_lsb = drift_high
end
print offset_low_lsb offset_mid_lsb offset_high_lsb drift_peak_lsb
.endc
.end
