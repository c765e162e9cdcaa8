retimer_hold: setup and hold that the retimer's input latch asks of trial and convert

vsupply vdd 0 {vdd}
vground vss 0 0

* data edge and input levels, set for each case by the search below
.param tdata=4n trial_from=0 trial_to=1 convert_from=1 convert_to=1 code_level=0

* clock through a kit buffer, rising at 1 ns to load the old data and at 6 ns for the edge under test
* Edges 5 ns apart keep each run short, and the 2.5 ns low phase ahead of the edge
* under test is still far longer than the master latch needs to follow its input.
vclock iclk 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xclock clk iclk vdd vss sg13g2_buf_4

* trial, convert and code through kit buffers
vtrial itrial 0 pulse({trial_from*vdd} {trial_to*vdd} {tdata} 50p 50p 1u 2u)
xtrial0 trial0 itrial vdd vss sg13g2_buf_1
xtrial1 trial1 itrial vdd vss sg13g2_buf_1
xtrial2 trial2 itrial vdd vss sg13g2_buf_1
xtrial3 trial3 itrial vdd vss sg13g2_buf_1
xtrial4 trial4 itrial vdd vss sg13g2_buf_1
xtrial5 trial5 itrial vdd vss sg13g2_buf_1
xtrial6 trial6 itrial vdd vss sg13g2_buf_1
xtrial7 trial7 itrial vdd vss sg13g2_buf_1
vconvert iconvert 0 pulse({convert_from*vdd} {convert_to*vdd} {tdata} 50p 50p 1u 2u)
xconvert convert iconvert vdd vss sg13g2_buf_1
vcode icode 0 {code_level*vdd}
xcode0 code0 icode vdd vss sg13g2_buf_1
xcode1 code1 icode vdd vss sg13g2_buf_1
xcode2 code2 icode vdd vss sg13g2_buf_1
xcode3 code3 icode vdd vss sg13g2_buf_1
xcode4 code4 icode vdd vss sg13g2_buf_1
xcode5 code5 icode vdd vss sg13g2_buf_1
xcode6 code6 icode vdd vss sg13g2_buf_1
xcode7 code7 icode vdd vss sg13g2_buf_1

xdut code0 code1 code2 code3 code4 code5 code6 code7
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 convert clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 vdd vss dac_retimer

* dac_driver loads the retimer. Its outputs are left open because the ladder's gates load only
* the second stage of each chain, which q and qb do not see.
xdriver q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 bb8 bb9 bb10 bb11 vdd vss dac_driver

* wire estimates, as in mazethresh_top, and 5 fF from test_sar to each data pin
cw_clk clk vss 10f
cw_trial0 trial0 vss 5f
cw_trial1 trial1 vss 5f
cw_trial2 trial2 vss 5f
cw_trial3 trial3 vss 5f
cw_trial4 trial4 vss 5f
cw_trial5 trial5 vss 5f
cw_trial6 trial6 vss 5f
cw_trial7 trial7 vss 5f
cw_convert convert vss 5f
cw_q0 q0 vss 2f
cw_q1 q1 vss 2f
cw_q2 q2 vss 2f
cw_q3 q3 vss 2f
cw_q4 q4 vss 2f
cw_q5 q5 vss 2f
cw_q6 q6 vss 2f
cw_q7 q7 vss 2f
cw_q8 q8 vss 2f
cw_q9 q9 vss 2f
cw_q10 q10 vss 2f
cw_q11 q11 vss 2f
cw_qb0 qb0 vss 2f
cw_qb1 qb1 vss 2f
cw_qb2 qb2 vss 2f
cw_qb3 qb3 vss 2f
cw_qb4 qb4 vss 2f
cw_qb5 qb5 vss 2f
cw_qb6 qb6 vss 2f
cw_qb7 qb7 vss 2f
cw_qb8 qb8 vss 2f
cw_qb9 qb9 vss 2f
cw_qb10 qb10 vss 2f
cw_qb11 qb11 vss 2f

.csparam supply=vdd

.control
set num_threads=1
option reltol=1e-4
save v(clk) v(trial7) v(convert) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11)

let half = supply/2
let source_edge = 6n

* the latest data edge comes 1 ns after the edge under test, and every output has settled by 7.5 ns
let stop_time = 7.5n
let steps = 9
let hold = vector(4)
let setup = vector(4)
let clock_to_output = vector(4)
let c = 0
let kind = 0
let step = 0
let low = 0
let high = 0
let edge_time = 0
let reference = 0
let worst = 0
let latest = 0
let all_new = 0
let late = 0
let pass = 0
let hold_pass = 0
let setup_pass = 0

* cases: trial rising and falling with convert high, then convert falling and rising with the code at 1
while c lt 4
  if c eq 0
    alterparam trial_from = 0
    alterparam trial_to = 1
    alterparam convert_from = 1
    alterparam convert_to = 1
    alterparam code_level = 0
    set pin = trial7
  end
  if c eq 1
    alterparam trial_from = 1
    alterparam trial_to = 0
    set pin = trial7
  end
  if c eq 2
    alterparam trial_from = 0
    alterparam trial_to = 0
    alterparam convert_from = 1
    alterparam convert_to = 0
    alterparam code_level = 1
    set pin = convert
  end
  if c eq 3
    alterparam convert_from = 0
    alterparam convert_to = 1
    set pin = convert
  end

  * kind -1 is the reference run with the data 2 ns early, 0 the hold search, 1 the setup search
  let kind = -1
  let step = 0
  while kind lt 2
    let edge_time = source_edge - 2n
    if kind ge 0
      let edge_time = low
      if step eq 1
        let edge_time = high
      end
      if step ge 2
        let edge_time = (low + high)/2
      end
    end
    alterparam tdata = $&edge_time
    reset
    tran 2p $&stop_time 0 10p

    meas tran tedge when v(clk)=$&half rise=2
    meas tran tpin when v($pin)=$&half cross=1

    * each output against its level before the edge
    let worst = 0
    let latest = 0
    let all_new = 1
    foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11
      meas tran vbefore find v($node) at=5.9n
      meas tran vtop max v($node) from=$&tedge to=$&stop_time
      meas tran vbottom min v($node) from=$&tedge to=$&stop_time
      meas tran vend find v($node) at=$&stop_time
      if (vbefore gt 0.1*supply) and (vbefore lt 0.9*supply)
        echo Error: $node is undecided before the edge in case $&c
        quit 1
      end
      if vbefore gt half
        let deviation = supply - vbottom
        let isnew = vend lt 0.1*supply
      else
        let deviation = vtop
        let isnew = vend gt 0.9*supply
      end
      if deviation gt worst
        let worst = deviation
      end
      if isnew
        meas tran tcross when v($node)=$&half cross=last from=$&tedge
        if tcross - tedge gt latest
          let latest = tcross - tedge
        end
      else
        let all_new = 0
      end
    end

    if kind lt 0
      if all_new eq 0
        echo Error: early data not loaded in case $&c
        quit 1
      end
      let reference = latest
      let clock_to_output[$&c] = latest
      let kind = 0
      let step = 0
      let low = source_edge - 1n
      let high = source_edge + 1n
    else
      * hold passes when no output moves by 10 % of the supply, setup when every output
      * takes the new value within 10 % more clock-to-output delay than early data gives
      let hold_pass = worst lt 0.1*supply
      let setup_pass = all_new and (latest le 1.1*reference)

      * the two bracket runs serve both searches, so the setup search starts at its first midpoint
      if step eq 0
        if (hold_pass) or (setup_pass eq 0)
          echo Error: no bracket, data 1 ns ahead of the edge acts late in case $&c
          quit 1
        end
      end
      if step eq 1
        if (hold_pass eq 0) or (setup_pass)
          echo Error: no bracket, data 1 ns after the edge acts early in case $&c
          quit 1
        end
      end
      if step lt 2
        if hold_pass
          let hold[$&c] = tpin - tedge
        end
        if setup_pass
          let setup[$&c] = tedge - tpin
        end
      else
        if kind eq 0
          let pass = hold_pass
          let late = pass
        else
          let pass = setup_pass
          let late = 1 - pass
        end
        if late
          let high = edge_time
        else
          let low = edge_time
        end
        if pass
          if kind eq 0
            let hold[$&c] = tpin - tedge
          else
            let setup[$&c] = tedge - tpin
          end
        end
      end
      let step = step + 1
      if step ge steps + 2
        let kind = kind + 1
        let step = 2
        let low = source_edge - 1n
        let high = source_edge + 1n
      end
    end
    destroy $curplot
  end
  let c = c + 1
end

* worst of the four cases
let hold_ns = hold[0]
let setup_ns = setup[0]
let clock_to_output_ns = clock_to_output[0]
let c = 1
while c lt 4
  if hold[$&c] gt hold_ns
    let hold_ns = hold[$&c]
  end
  if setup[$&c] gt setup_ns
    let setup_ns = setup[$&c]
  end
  if clock_to_output[$&c] gt clock_to_output_ns
    let clock_to_output_ns = clock_to_output[$&c]
  end
  let c = c + 1
end
let hold_ns = hold_ns*1e9
let setup_ns = setup_ns*1e9
let clock_to_output_ns = clock_to_output_ns*1e9
let hold_trial_rise_ns = hold[0]*1e9
let hold_trial_fall_ns = hold[1]*1e9
let hold_convert_fall_ns = hold[2]*1e9
let hold_convert_rise_ns = hold[3]*1e9
let setup_trial_rise_ns = setup[0]*1e9
let setup_trial_fall_ns = setup[1]*1e9
let setup_convert_fall_ns = setup[2]*1e9
let setup_convert_rise_ns = setup[3]*1e9
print hold_ns setup_ns clock_to_output_ns
print hold_trial_rise_ns hold_trial_fall_ns hold_convert_fall_ns hold_convert_rise_ns
print setup_trial_rise_ns setup_trial_fall_ns setup_convert_fall_ns setup_convert_rise_ns
.endc

.end
