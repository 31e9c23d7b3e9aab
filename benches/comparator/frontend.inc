* DRAWN COMPARATOR IN ITS FRONT END
* The comparator is judged where it is drawn, inside the extracted front end, on the integrator it reads.
* The electrode carries no current and sits above VSET, so the OTA parks M1 at its floor and VINT floats on
* its own 200 fF at the level set by .ic. VREF comes from a source behind the sample-and-hold's impedance,
* VRST sits at the corner's reset level with the reset switch off. tools/comparator.py writes the VREF and
* enable sources (vrefsrc, en_src) for each run.
.param vlevel=1.0 vreset=2.0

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
vrstsrc vrstsrc 0 {vreset}
rrst vrstsrc vrst 3k
crst vrst 0 20f
rref vrefsrc vref 10k
cref vref 0 1p

* CLOCK, ENABLE AND RESET
vclk clk_src 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
xbclk clk clk_src vddd 0 sg13g2_buf_4
cw_clk clk 0 15f
xben en en_src vddd 0 sg13g2_buf_2
vrstctl rst_src 0 0
rrst_ctl rst_src rst 1k
vrstbctl rstb_src 0 {vdd}
rrstb_ctl rstb_src rstb 1k
xbcmp cmp_b cmp vddd 0 sg13g2_buf_1

* ELECTRODE AT REST
cpad we 0 1p
rsol we ele 50k
cdl ele 0 100p

xfe vset we vrst vref rst rstb clk en cmp ib_ota ib_cmp vdda vddd 0 elb_frontend
* WE starts 20 mV above VSET, so the OTA holds M1 off at its rail whatever its own offset. At VSET exactly, a
* mismatch sample whose OTA wanted WE a millivolt higher turned M1 on and emptied VINT into the electrode's
* 100 pF. M1's gate starts at that rail, because a gate falling from 0.2 V pulled VINT 11 mV down through M1.
.ic v(xfe.vint)={vlevel} v(we)=0.72 v(ele)=0.72 v(xfe.damp)=0.72 v(xfe.gate)=0
