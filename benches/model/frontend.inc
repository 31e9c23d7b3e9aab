* FRONT END FOR THE MODEL
* The drawn front end alone, released as the channel releases it: a VDDD edge 20 ps after a clock edge, through
* its 1 kOhm driver and the level shifter. VRST and VREF sit at the corner's own levels from the reference
* deck, behind the reset buffer's output resistance and the sample-and-hold's capacitor.
.param ifar=300n vstart=2.0 vlevel=1.0 phase=0

* The whole-channel tolerances, because these ramps stand for the channel's own.
.option abstol=1e-10 chgtol=1e-13

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u
xbias ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
rrst_bias vdda ib_rst 1meg
rdac_bias vdda ib_dac 1meg
rinj_bias vdda ib_inj 1meg
vset vset 0 0.7

* REFERENCES
vrstsrc vrstsrc 0 {vstart}
* VRST sits on the reset buffer's 2 pF decoupling and its wire. With 20 fF alone the RSTB edge kicked VRST
* by 0.23 V through the switch at the slow corner, and the pedestal read that kick.
rrst vrstsrc vrst 3k
crst vrst 0 2.02p
vrefsrc vrefsrc 0 {vlevel}
rref vrefsrc vref 10k
cref vref 0 1p

* CLOCK AND RELEASE
* The clock edge at 52.5 ns releases the integrator, {phase} clocks later in the lag runs.
vclk clk_src 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
xbclk clk clk_src vddd 0 sg13g2_buf_4
cw_clk clk 0 15f
vint_src int_src 0 pwl(0 0 {52.52n + phase*10n} 0 {52.62n + phase*10n} {vddd})
vintn_src intn_src 0 pwl(0 {vddd} {52.52n + phase*10n} {vddd} {52.62n + phase*10n} 0)
rint int_src int_c 1k
rintn intn_src int_n 1k
xlint int_c int_n rstb rst vdda 0 elb_level_up
cw_rst rst 0 5f
cw_rstb rstb 0 5f
ven en 0 {vddd}
xbcmp cmp_b cmp vddd 0 sg13g2_buf_1

* ELECTRODE
cpad we 0 1p
rsol we ele 50k
cdl ele 0 100p
ifar ele 0 {ifar}

xfe vset we vrst vref rst rstb clk en cmp ib_ota ib_cmp vdda vddd 0 elb_frontend

* STOP
* Each ramp ends once the comparator has decided, so a window sized for four times the expected charge costs
* nothing when the charge is as expected.
bstop decided 0 v = v(cmp) / {vddd} * u(time - 53n)
