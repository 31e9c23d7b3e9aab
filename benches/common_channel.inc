* WHOLE-CHANNEL TOLERANCES
* The whole channel runs with abstol 1e-10 and chgtol 1e-13, which keep the counts of the default tolerances and
* halve the time points. Benches of pA figures never include this file and keep the tight defaults.
.option abstol=1e-10 chgtol=1e-13

* COMPARATOR SR LATCH
* With the StrongARM precharged both inputs of the comparator's SR latch are low, so the operating point has three
* solutions. In one mismatch sample the solver sat between them and no operating point converged, so the latch
* starts from the state of the nominal operating point (hold high). 3 V lies under VDDA at every corner. The drawn
* front end's net names come first, then the schematic's; ngspice passes over the pair that the netlist lacks.
.nodeset v(xtop.xfe.xcmp_hold)=3 v(xtop.xfe.xcmp_hold_b)=0
.nodeset v(xtop.xfe.xcmp.hold)=3 v(xtop.xfe.xcmp.hold_b)=0

* TEST CODE BITS
.param tc0={tcode-2*floor(tcode/2)} tc1={floor(tcode/2)-2*floor(tcode/4)}
.param tc2={floor(tcode/4)-2*floor(tcode/8)} tc3={floor(tcode/8)}

* SUPPLIES AND BIAS
* The ripple is a square in phase with CLK, centred on the supply at which the operating point is taken.
vsupply vdda_dc 0 {vdd}
vcentre vdda_sq vdda_dc pwl(0 0 2.5n 0 2.6n {-ripple/2})
vripple vdda vdda_sq pulse(0 {ripple} 2.5n 100p 100p 4.9n 10n)
* The logic supply arrives through its pin and board with a local decoupling and its ESR. Without the ESR a
* frame of one mismatch sample stopped at a decision edge with a time step too small (design notes).
vddd vddd_pin 0 {vddd}
rvddd vddd_pin vddd 1
cvddd vddd vddd_esr 1n
resr vddd_esr 0 0.1
* The bias reference reaches its pin as a current with the pad's capacitance.
ibias vdda ibias 1u
cibias ibias 0 1p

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
* RST_N rises 7.5 ns after the first clock edge, and the release follows 10 clocks later. The frame starts from its
* operating point, so no longer reset is needed.
vrstn rstn_src 0 pwl(0 0 10n 0 10.1n {vddd})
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

.save v(valid) v(over) v(under) v(vddd) v(xtop.xfe.vint)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16)
