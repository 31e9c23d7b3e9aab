* REFERENCE PATH FOR THE MODEL
* Bias, DAC, sample-and-hold and reset buffer. Each code bit arrives as two VDDD phases through 1 kOhm, as
* from the controller's drivers, and the model's control section sets them code by code.
.param hold=0

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u
xbias ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
rota_bias vdda ib_ota 1meg
rinj_bias vdda ib_inj 1meg

* CODE BITS
vb0 b0_src 0 0
vb0n b0n_src 0 {vddd}
vb1 b1_src 0 0
vb1n b1n_src 0 {vddd}
vb2 b2_src 0 0
vb2n b2n_src 0 {vddd}
vb3 b3_src 0 0
vb3n b3n_src 0 {vddd}
vb4 b4_src 0 0
vb4n b4n_src 0 {vddd}
vt1 t1_src 0 0
vt1n t1n_src 0 {vddd}
vt2 t2_src 0 0
vt2n t2n_src 0 {vddd}
vt3 t3_src 0 0
vt3n t3n_src 0 {vddd}
vt4 t4_src 0 0
vt4n t4n_src 0 {vddd}
vt5 t5_src 0 0
vt5n t5n_src 0 {vddd}
vt6 t6_src 0 0
vt6n t6n_src 0 {vddd}
vt7 t7_src 0 0
vt7n t7n_src 0 {vddd}
rb0 b0_src b0 1k
rb0n b0n_src b0n 1k
rb1 b1_src b1 1k
rb1n b1n_src b1n 1k
rb2 b2_src b2 1k
rb2n b2n_src b2n 1k
rb3 b3_src b3 1k
rb3n b3n_src b3n 1k
rb4 b4_src b4 1k
rb4n b4n_src b4n 1k
rt1 t1_src t1 1k
rt1n t1n_src t1n 1k
rt2 t2_src t2 1k
rt2n t2n_src t2n 1k
rt3 t3_src t3 1k
rt3n t3n_src t3n 1k
rt4 t4_src t4 1k
rt4n t4n_src t4n 1k
rt5 t5_src t5 1k
rt5n t5n_src t5n 1k
rt6 t6_src t6 1k
rt6n t6n_src t6n 1k
rt7 t7_src t7 1k
rt7n t7n_src t7n 1k

* SAMPLE-AND-HOLD PHASES
* Tracking for the levels; the pedestal run holds at 0.5 us through the level shifter.
vhold hold_src 0 pwl(0 0 0.5u 0 0.5001u {hold*vddd})
vholdn holdn_src 0 pwl(0 {vddd} 0.5u {vddd} 0.5001u {(1-hold)*vddd})
rhold hold_src hold_c 1k
rholdn holdn_src hold_n 1k
xlhold hold_c hold_n shb sh vdda 0 elb_level_up

* DEVICES
* The comparator stands stopped on VREF as its load, with VINT at mid-range.
xdac b0 b1 b2 b3 b4 t1 t2 t3 t4 t5 t6 t7 b0n b1n b2n b3n b4n t1n t2n t3n t4n t5n t6n t7n vdac vrref ib_dac vdda 0 elb_dac
xsh vdac vref sh shb vdda 0 elb_sample_hold
cw_vref vref 0 10f
vinn vinn 0 1.5
xcmp_load vref vinn 0 0 cmp_load ib_cmp vdda vddd 0 elb_comparator
xrb vrref vrst ib_rst vdda 0 elb_reset_buffer
cw_vrst vrst 0 20f
