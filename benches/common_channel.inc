* SUPPLIES AND BIAS
* A square ripple in phase with CLK when ripple is set
vdda vdda 0 pulse({vdd-ripple/2} {vdd+ripple/2} 2.5n 100p 100p 4.9n 10n)
* The logic supply arrives through its pin and board with a local decoupling.
vddd vddd_pin 0 {vddd}
rvddd vddd_pin vddd 1
cvddd vddd 0 1n
ibias vdda ibias 1u

* ELECTRODE
* Randles cell with the faradaic current across its double layer, and the pad.
vsetsrc vset_src 0 {vset}
rset vset_src vset 1k
cpad we 0 1p
rsol we ele {rsol}
cdl ele 0 100p
ifar ele 0 {ifar}

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 50n 0 50.1n {vddd})
rrstn rstn_src rst_n 1k
vtest test_src 0 {test*vddd}
rtest test_src test 1k
vtc3 tc3_src 0 {tc3*vddd}
vtc2 tc2_src 0 {tc2*vddd}
vtc1 tc1_src 0 {tc1*vddd}
vtc0 tc0_src 0 {tc0*vddd}
rtc3 tc3_src tc3 1k
rtc2 tc2_src tc2 1k
rtc1 tc1_src tc1 1k
rtc0 tc0_src tc0 1k

xtop vdda vddd 0 ibias vset we clk rst_n test tc3 tc2 tc1 tc0
+ c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 over under valid elb_top
