Elbion test-mode entry and code changes with the electrode pin open
.param vset=0.4
.param hi={vddd}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u
xbias ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
rrst vdda ib_rst 1meg
rdac vdda ib_dac 1meg

* REFERENCES
vsetsrc vsetsrc 0 {vset}
rset vsetsrc vset 1k
vrstsrc vrstsrc 0 2.0
rrst_out vrstsrc vrst 5k
vrefsrc vrefsrc 0 1.0
rref vrefsrc vref 10k

* FRAME HELD IN RESET
* The integrator is held at VRST and the comparator clock is gated, as in the frame after TEST rises.
vrstctl rstsrc 0 {vdd}
rrstctl rstsrc rst 1k
vrstbctl rstbsrc 0 0
rrstbctl rstbsrc rstb 1k
vclk clksrc 0 0
rclk clksrc clk 100
ven ensrc 0 0
ren ensrc en 100

* OPEN PIN
cpad we 0 1p
rsol we ele 1T
cdl ele 0 100p

* INJECTOR CONTROLS
* TEST rises at 1 us with code 3, TCODE steps to 15 at 200 us and back to 3 at 260 us. Each control
* reaches its shifter through a kit buffer and inverter, as from the controller.
vtest test_s 0 pwl(0 0 1u 0 1.0001u {hi})
vtc0 tc0_s 0 pwl(0 0 1u 0 1.0001u {hi})
vtc1 tc1_s 0 pwl(0 0 1u 0 1.0001u {hi})
vtc2 tc2_s 0 pwl(0 0 200u 0 200.0001u {hi} 260u {hi} 260.0001u 0)
vtc3 tc3_s 0 pwl(0 0 200u 0 200.0001u {hi} 260u {hi} 260.0001u 0)
xbt test_t test_s vddd 0 sg13g2_buf_2
xit test_n test_s vddd 0 sg13g2_inv_2
xb0 tc0_t tc0_s vddd 0 sg13g2_buf_2
xi0 tc0_n tc0_s vddd 0 sg13g2_inv_2
xb1 tc1_t tc1_s vddd 0 sg13g2_buf_2
xi1 tc1_n tc1_s vddd 0 sg13g2_inv_2
xb2 tc2_t tc2_s vddd 0 sg13g2_buf_2
xi2 tc2_n tc2_s vddd 0 sg13g2_inv_2
xb3 tc3_t tc3_s vddd 0 sg13g2_buf_2
xi3 tc3_n tc3_s vddd 0 sg13g2_inv_2
xlen test_t test_n inj_en inj_enb vdda 0 elb_level_up
xl0 tc0_t tc0_n inj0 inj0_nc vdda 0 elb_level_up
xl1 tc1_t tc1_n inj1 inj1_nc vdda 0 elb_level_up
xl2 tc2_t tc2_n inj2 inj2_nc vdda 0 elb_level_up
xl3 tc3_t tc3_n inj3 inj3_nc vdda 0 elb_level_up

* DEVICES UNDER TEST
xfe vset we vrst vref rst rstb clk en cmp ib_ota ib_cmp vdda vddd 0 elb_frontend
ccmp cmp 0 5f
xinj we inj_en inj_enb inj0 inj1 inj2 inj3 ib_inj vdda 0 elb_injector

.control
save v(we) v(vset) v(xfe.gate)
tran 20n 320u 0 100n

* SETTLING
* Each window ends at the next change or at the end of the run, and its last value is taken as settled.
* A window that has not settled by its end reports its full length, which fails its row.
let gate_floor_v = v(xfe.gate)[0]
meas tran we_entry_v find v(we) at=199.9u
meas tran we_up_v find v(we) at=259.9u
meas tran we_down_v find v(we) at=320u
let out_entry = (abs(v(we) - we_entry_v) gt 0.1m) * (time gt 1u) * (time lt 199.9u)
let out_up = (abs(v(we) - we_up_v) gt 0.1m) * (time gt 200u) * (time lt 259.9u)
let out_down = (abs(v(we) - we_down_v) gt 0.1m) * (time gt 260u)
let entry_settle_us = (vecmax(out_entry * time) - 1u) * 1e6
let up_settle_us = (vecmax(out_up * time) - 200u) * 1e6
let down_settle_us = (vecmax(out_down * time) - 260u) * 1e6
echo "gate_floor_v = $&gate_floor_v"
echo "entry_settle_us = $&entry_settle_us"
echo "code_up_settle_us = $&up_settle_us"
echo "code_down_settle_us = $&down_settle_us"
.endc

.end
