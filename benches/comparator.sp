elb_comparator delay, supply current, kickback, offset and input load

* SUPPLIES AND BIAS
* The 1 uA sink stands for elb_bias.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdrv vdrv 0 {vddd}
iib ib 0 1u

* CLOCK AND ENABLE FROM KIT BUFFERS
* CLK rises at 2 ns + k x 10 ns. Each short EN pulse starts in a low phase, so
* the next rising edge is the first decision after the inputs have settled.
vclk_src clk_src 0 pulse(0 {vddd} 2n 100p 100p 4.9n 10n)
xclk_buf clk clk_src vdrv 0 sg13g2_buf_2
ven_src en_src 0 pwl(0 0 128n 0 128.1n {vddd} 140n {vddd} 140.1n 0
+ 278n 0 278.1n {vddd} 290n {vddd} 290.1n 0
+ 428n 0 428.1n {vddd} 440n {vddd} 440.1n 0
+ 728n 0 728.1n {vddd} 740n {vddd} 740.1n 0
+ 878n 0 878.1n {vddd} 890n {vddd} 890.1n 0
+ 908n 0 908.1n {vddd})
xen_buf en en_src vdrv 0 sg13g2_buf_2

* REFERENCE FROM THE SAMPLE-AND-HOLD
vref_src ref_src 0 pwl(0 1.0 450n 1.0 470n 1.9 1100n 1.9 1120n 1.5)
rref ref_src inp 10k
xref_hold inp 0 cap_cmim w=25.8u l=25.8u

* INTEGRATOR NODE
* INN sits 10 mV above or below INP at 1.0 V and 1.9 V, stays 10 mV above it
* through the clocked window, and finally ramps from 6 mV above INP to 6 mV
* below and back at 20 mV/us.
vint_src int_src 0 pwl(0 1.01 150n 1.01 151n 0.99 300n 0.99 301n 1.01
+ 450n 1.01 470n 1.91 600n 1.91 601n 1.89 750n 1.89 751n 1.91
+ 1100n 1.91 1120n 1.506 1300n 1.506 1900n 1.494 2500n 1.506)
rint int_src inn 100k
xint_cap inn 0 cap_cmim w=11.5u l=11.5u

* DEVICE UNDER TEST
xdut inp inn clk en out ib vdda vddd 0 elb_comparator
xload load out vdrv 0 sg13g2_inv_1

* INPUT LOAD COPY
* A second comparator on its own supply is held in reset with INN driven by an
* AC source, which gives the small-signal load on INN at the balance point.
vdda_copy vdda_copy 0 {vdd}
vcopy_p copy_p 0 1.5
vcopy_n copy_n 0 dc 1.5 ac 1
icopy_ib copy_ib 0 1u
xcopy copy_p copy_n 0 0 copy_out copy_ib vdda_copy vddd 0 elb_comparator

.control
save v(clk) v(out) v(inp) v(inn) v(vddd) i(vdda) i(vcopy_n)
tran 10p 2.5u
let half_d = 0.5 * v(vddd)[0]

* DELAY AT 10 MV OVERDRIVE
meas tran rise_1v0_s trig v(clk) val=$&half_d rise=1 td=278n targ v(out) val=$&half_d rise=1 td=278n
meas tran fall_1v0_s trig v(clk) val=$&half_d rise=1 td=428n targ v(out) val=$&half_d fall=1 td=428n
meas tran rise_1v9_s trig v(clk) val=$&half_d rise=1 td=728n targ v(out) val=$&half_d rise=1 td=728n
meas tran fall_1v9_s trig v(clk) val=$&half_d rise=1 td=878n targ v(out) val=$&half_d fall=1 td=878n
let delay_rise_1v0_ns = rise_1v0_s * 1e9
let delay_fall_1v0_ns = fall_1v0_s * 1e9
let delay_rise_1v9_ns = rise_1v9_s * 1e9
let delay_fall_1v9_ns = fall_1v9_s * 1e9
let delay_ns = max(max(delay_rise_1v0_ns, delay_fall_1v0_ns), max(delay_rise_1v9_ns, delay_fall_1v9_ns))
print delay_rise_1v0_ns delay_fall_1v0_ns delay_rise_1v9_ns delay_fall_1v9_ns delay_ns

* SUPPLY CURRENT AND KICKBACK WHILE CLOCKED
meas tran vdda_clocked_a avg i(vdda) from=950n to=1100n
let supply_ua = -vdda_clocked_a * 1e6
meas tran inn_max_v max v(inn) from=950n to=1100n
meas tran inn_min_v min v(inn) from=950n to=1100n
meas tran inn_avg_v avg v(inn) from=950n to=1100n
let kickback_mv = max(inn_max_v - inn_avg_v, inn_avg_v - inn_min_v) * 1e3
print supply_ua kickback_mv

* OFFSET FROM THE TWO RAMPS
meas tran down_inn_v find v(inn) when v(out)=$&half_d rise=1 td=1300n
meas tran down_inp_v find v(inp) when v(out)=$&half_d rise=1 td=1300n
meas tran up_inn_v find v(inn) when v(out)=$&half_d fall=1 td=1900n
meas tran up_inp_v find v(inp) when v(out)=$&half_d fall=1 td=1900n
let offset_mv = 0.5 * ((down_inp_v - down_inn_v) + (up_inp_v - up_inn_v)) * 1e3
* The two crossings differ by the time the front end trails a 20 mV/us ramp,
* plus any hysteresis, which the lag figure takes in as well.
let ramp_lag_ns = 0.5 * ((down_inp_v - down_inn_v) - (up_inp_v - up_inn_v)) * 1e3 / 0.02
print offset_mv ramp_lag_ns

* INPUT LOAD
ac lin 1 1meg 1meg
let input_ff = -imag(i(vcopy_n)) / (2 * pi * 1e6) * 1e15
print input_ff
.endc

.end
