gate_delay: clock to switch gate on every leg and both edges, with neighbouring gate lines switching against each other
.include $ROOT/circuits/mazethresh_top.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* 100 mhz clock through a kit clock buffer, rising at 5 ns and every 10 ns after
vclock iclk 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
xclock clk iclk vdd vss sg13g2_buf_4

* code 21, then from the edge at 25 ns: 42, 85, 106, 138, 181, 202, 245, 202, 181, 138, 106, 85, 42, 21
* each of these steps moves one unary leg alone and flips bits 4:0 between 01010 and 10101, so
* that the gate lines beside a switching line either hold or switch the other way, the slowest case
* for the coupling between neighbouring lines, which is most of their wiring capacitance
* then 223, 224, 223, the slowest carry to settle, where the binary lines switch together
* every code changes 5 ns before the edge that captures it
vcode0 icode0 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd})
vcode1 icode1 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd})
vcode2 icode2 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd})
vcode3 icode3 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd})
vcode4 icode4 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd})
vcode5 icode5 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0)
vcode6 icode6 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd})
vcode7 icode7 0 pwl(0 0 50n 0 50.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd})
xcode0 code0 icode0 vdd vss sg13g2_buf_1
xcode1 code1 icode1 vdd vss sg13g2_buf_1
xcode2 code2 icode2 vdd vss sg13g2_buf_1
xcode3 code3 icode3 vdd vss sg13g2_buf_1
xcode4 code4 icode4 vdd vss sg13g2_buf_1
xcode5 code5 icode5 vdd vss sg13g2_buf_1
xcode6 code6 icode6 vdd vss sg13g2_buf_1
xcode7 code7 icode7 vdd vss sg13g2_buf_1

* mission mode: trial, convert, observe and clk_cmp low
xlow low vdd vss sg13g2_tielo

* tester on the pad: 50 Ohm into 1 pF
vtester tester 0 {vdd/2}
rtester tester pad 50
cpad pad 0 1p

xdut code0 code1 code2 code3 code4 code5 code6 code7
+ low low low low low low low low low low clk low
+ pad out decision vdd vss mazethresh_top

.save v(clk) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9) v(xdut.q10) v(xdut.q11)
.save v(xdut.qb0) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.qb4) v(xdut.qb5) v(xdut.qb6) v(xdut.qb7) v(xdut.qb8) v(xdut.qb9) v(xdut.qb10) v(xdut.qb11)
.save v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.b9) v(xdut.b10) v(xdut.b11)
.save v(xdut.bb0) v(xdut.bb1) v(xdut.bb2) v(xdut.bb3) v(xdut.bb4) v(xdut.bb5) v(xdut.bb6) v(xdut.bb7) v(xdut.bb8) v(xdut.bb9) v(xdut.bb10) v(xdut.bb11)

.control
set num_threads=1
tran 10p 190n 0 20p

let vhalf = v(vdd)[0]/2
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let failures = 0
let level = 0*vector(24)
let delay = 0*vector(48) - 1
let edge = 0*vector(48) - 1
let skew = 0*vector(12) - 1
let crossing = 0*vector(2)
let clock_to_q = -1
let driver_delay = -1

* the edge at 15 ns sets the levels, the 17 edges after it switch the legs
let k = 0
while k le 17
  let tedge = 15e-9 + 10e-9*k
  let tbefore = tedge - 2e-9
  let tafter = tedge + 4e-9
  let tclk = -1
  meas tran tclk when v(clk)=$&vhalf rise=1 td=$&tbefore > /dev/null
  if abs(tclk - tedge) gt 1e-9
    echo error: no clock edge near $&tedge
    let failures = failures + 1
  end

  let bits = 0*vector(8)
  foreach n 0 1 2 3 4 5 6 7
    meas tran bit find v(code$n) at=$&tbefore > /dev/null
    let bits[$n] = bit gt vhalf
  end
  let value = bits[5] + 2*bits[6] + 4*bits[7]

  foreach n 0 1 2 3 4 5 6 7 8 9 10 11
    let switched = 0
    foreach side 0 1
      if $side eq 0
        set line = b$n
        set input = q$n
      else
        set line = bb$n
        set input = qb$n
      end
      let j = 12*$side + $n

      * b0 to b4 follow bits 0 to 4, and unary leg b(4+m) is on from value m
      if $n lt 5
        let want = bits[$n]
      else
        let want = value ge ($n - 4)
      end
      if $side eq 1
        let want = 1 - want
      end
      meas tran got find v(xdut.$line) at=$&tafter > /dev/null
      let held = got gt vhalf
      if held ne want
        echo error: $line at $&tafter is not at the level that the code sets
        let failures = failures + 1
      end

      if (k gt 0) and (want ne level[j])
        if want eq 1
          set sense = rise
          let slot = 2*j
        else
          set sense = fall
          let slot = 2*j + 1
        end
        let tgate = -1
        let tq = -1
        let tlow = -1
        let thigh = -1
        meas tran tgate when v(xdut.$line)=$&vhalf {$sense}=1 td=$&tclk > /dev/null
        meas tran tq when v(xdut.$input)=$&vhalf {$sense}=1 td=$&tclk > /dev/null
        meas tran tlow when v(xdut.$line)=$&vlow {$sense}=1 td=$&tclk > /dev/null
        meas tran thigh when v(xdut.$line)=$&vhigh {$sense}=1 td=$&tclk > /dev/null
        if want eq 1
          let swing = thigh - tlow
        else
          let swing = tlow - thigh
        end
        if (tgate lt tclk) or (tgate gt tafter) or (tq lt tclk) or (tq gt tgate) or (tlow lt tclk) or (thigh lt tclk) or (swing le 0)
          echo error: $line did not {$sense} cleanly after the edge at $&tedge
          let failures = failures + 1
        end

        let gate = tgate - tclk
        if gate gt delay[slot]
          let delay[$&slot] = gate
        end
        if swing gt edge[slot]
          let edge[$&slot] = swing
        end
        if tq - tclk gt clock_to_q
          let clock_to_q = tq - tclk
        end
        if tgate - tq gt driver_delay
          let driver_delay = tgate - tq
        end
        let crossing[$side] = tgate
        let switched = switched + 1
        let show = 1e9*gate
        let showq = 1e9*(tq - tclk)
        let showedge = 1e9*swing
        echo step $&k $line $sense clock to gate $&show ns, clock to q $&showq ns, edge $&showedge ns
      end
      let level[$&j] = want
    end

    if want ne (1 - level[$n])
      echo error: b$n and bb$n are not complementary after the edge at $&tedge
      let failures = failures + 1
    end
    if switched eq 2
      let apart = abs(crossing[0] - crossing[1])
      if apart gt skew[$n]
        let skew[$n] = apart
      end
    end
  end
  let k = k + 1
end

if (vecmin(delay) lt 0) or (vecmin(edge) lt 0) or (vecmin(skew) lt 0)
  echo error: a leg did not switch both ways
  let failures = failures + 1
end
if failures gt 0
  echo error: $&failures failed checks, no figures
  quit 1
end

foreach n 0 1 2 3 4 5 6 7 8 9 10 11
  foreach side 0 1
    if $side eq 0
      set line = b$n
    else
      set line = bb$n
    end
    let slot = 24*$side + 2*$n
    let rising = 1e9*delay[slot]
    let rising_edge = 1e9*edge[slot]
    let slot = slot + 1
    let falling = 1e9*delay[slot]
    let falling_edge = 1e9*edge[slot]
    echo gate_delay_{$line}_rise_ns = $&rising
    echo gate_delay_{$line}_fall_ns = $&falling
    echo gate_edge_{$line}_rise_ns = $&rising_edge
    echo gate_edge_{$line}_fall_ns = $&falling_edge
  end
  let apart = 1e12*skew[$n]
  echo gate_skew_leg{$n}_ps = $&apart
end

let peak = 1e9*vecmax(delay)
echo gate_delay_peak_ns = $&peak
let peak = 1e9*vecmax(edge)
echo gate_edge_peak_ns = $&peak
let peak = 1e12*vecmax(skew)
echo gate_skew_peak_ps = $&peak
let peak = 1e9*clock_to_q
echo clock_to_q_peak_ns = $&peak
let peak = 1e9*driver_delay
echo driver_delay_peak_ns = $&peak
.endc

.end
