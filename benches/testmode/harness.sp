mazethresh testmode harness, ${pass} pass
.include ${header}
.include ${netlist}
.include ${top}
.include ${stdcells}

* the ip alone on vdd_ip, stimulus cells on vdd
vdd_ip vdd_ip 0 ${vdd}
vdd vdd 0 ${vdd}

* 100 MHz clock into a kit clock buffer, rising edges at 5 ns + k 10 ns
vclk clk_src 0 pulse(0 ${vdd} 4.95n 100p 100p 4.9n 10n)
xclkbuf clk clk_src vdd 0 sg13g2_buf_8

* tester pins of test_sar
vrst rst_src 0 pwl(${rst_pwl})
vmode1 mode1_src 0 pwl(${mode1_pwl})
vmode0 mode0_src 0 pwl(${mode0_pwl})
vstart start_src 0 pwl(${start_pwl})
vcal cal_src 0 pwl(${cal_pwl})

* code_in through kit buffers
${code_sources}

${logic}

* logic outputs to the ip through kit cells
xtrial0 trial0 s_trial0 vdd 0 sg13g2_buf_1
xtrial1 trial1 s_trial1 vdd 0 sg13g2_buf_1
xtrial2 trial2 s_trial2 vdd 0 sg13g2_buf_1
xtrial3 trial3 s_trial3 vdd 0 sg13g2_buf_1
xtrial4 trial4 s_trial4 vdd 0 sg13g2_buf_1
xtrial5 trial5 s_trial5 vdd 0 sg13g2_buf_1
xtrial6 trial6 s_trial6 vdd 0 sg13g2_buf_1
xtrial7 trial7 s_trial7 vdd 0 sg13g2_buf_1
xconvert convert s_convert vdd 0 sg13g2_buf_1
xobserve observe s_observe vdd 0 sg13g2_buf_1
xclk_cmp clk_cmp s_clk_cmp vdd 0 sg13g2_buf_4

* decision back through a kit cell
xdecision decision_buf decision vdd 0 sg13g2_buf_1

* tester on the pad
${tester}

xdut code0 code1 code2 code3 code4 code5 code6 code7
+ trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 convert observe clk clk_cmp
+ pad out decision vdd_ip 0 mazethresh_top

.control
set num_threads=1
${settings}
save ${saves}
${control}
.endc
.end
