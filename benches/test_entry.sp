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
* TEST low to 500 us, then TEST with code 3 for 820 us, code 15 for 40 us and code 3 for 40 us. Each
* control reaches its shifter through a kit buffer and inverter, as from the controller. The DC values
* are used by the operating points alone, which take the level of each code.
.param t_test=500u t_up=1320u t_down=1360u t_end=1400u
vtest test_s 0 dc 0 pwl(0 0 {t_test} 0 {t_test+0.1n} {hi})
vtc0 tc0_s 0 dc 0 pwl(0 0 {t_test} 0 {t_test+0.1n} {hi})
vtc1 tc1_s 0 dc 0 pwl(0 0 {t_test} 0 {t_test+0.1n} {hi})
vtc2 tc2_s 0 dc 0 pwl(0 0 {t_up} 0 {t_up+0.1n} {hi} {t_down} {hi} {t_down+0.1n} 0)
vtc3 tc3_s 0 dc 0 pwl(0 0 {t_up} 0 {t_up+0.1n} {hi} {t_down} {hi} {t_down+0.1n} 0)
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

* STATE WITH TEST LOW
* With the injector off and the pin open, WE has no DC path and an operating point has no unique
* answer, so the transient starts from a stated state instead. The last frame held WE at VSET, with
* the damping capacitor and the electrode side charged to it, and M1's gate at the OTA's 0.2 V floor,
* where it sits at the lowest currents. The gate starts at the floor rather than at the 0 V rail
* that an operating point or its transient fallback finds. The 500 us with TEST low bring the gate
* within 0.1 mV of where the loop then holds it, and the figure gate_drift_mv shows what is left.
.ic v(we)={vset} v(ele)={vset} v(xfe.damp)={vset} v(xfe.gate)=0.2

.control
save v(we) v(xfe.gate) v(test_s) v(tc3_s)
let logic = @vddd[dc]

* DC LEVELS WITH THE INJECTOR ON
alter vtest dc = $&logic
alter vtc0 dc = $&logic
alter vtc1 dc = $&logic
op
wrdata test_entry_dc3.txt v(we) v(xfe.gate)
alter vtc2 dc = $&logic
alter vtc3 dc = $&logic
op
wrdata test_entry_dc15.txt v(we) v(xfe.gate)

* ENTRY AND CODE STEPS
alter vtest dc = 0
alter vtc0 dc = 0
alter vtc1 dc = 0
alter vtc2 dc = 0
alter vtc3 dc = 0
tran 20n 1400u 0 200n
wrdata test_entry_we.txt v(we) v(xfe.gate) v(test_s) v(tc3_s)
rusage time
.endc

.end
