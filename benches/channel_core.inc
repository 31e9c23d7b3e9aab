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

* TEST PINS AND THE CHANNEL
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
