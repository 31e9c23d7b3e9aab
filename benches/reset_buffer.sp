Reset buffer loop gain, output resistance and recharge settling

.param hi={vdd}

* SUPPLY AND BIAS
VDDA vdda 0 {vdd}
IBIAS vdda ibias 1u
XBIAS ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
ROTA vdda ib_ota 1meg
RCMP vdda ib_cmp 1meg
RINJ vdda ib_inj 1meg

* REFERENCE
* VRREF comes from the DAC's own resistor pair. The AC source sits in series with the buffer's input only.
* The input pair loads the 1 MOhm of VRREF, so the loop is taken against the voltage at the gate.
XDAC 0 0 0 0 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vdac vrref ib_dac vdda 0 elb_dac
VDDD vddd 0 {vddd}
VAC vin vrref dc 0 ac 1

* DEVICE UNDER TEST
VBUFSUP vdda vdda_buf 0
XBUF vin vrst ib_rst vdda_buf 0 elb_reset_buffer
ITEST vrst 0 dc 0

* FRONT-END LOAD
* Reset is asserted at the operating point. It is released at 1 us, the integrator is pulled to about 0.9 V
* by a 600 nA pulse, and reset is asserted again at 11 us.
VRG rgs 0 pwl(0 0 1u 0 1.0005u {hi} 11u {hi} 11.0005u 0)
RRG rgs rg 2k
XRSW vint rg vrst vdda sg13_hv_pmos w=1u l=0.4u
XCINT vint 0 cap_cmim w=10.95u l=10.95u
CCMP vint 0 20f
IDIS vint 0 pulse(0 600n 1.01u 1n 1n 366n 100u)

.control
* Plain Newton lost the DAC's switch-driver latches in a slow mismatch sample, and the operating point fell back
* to a transient one with VRREF at 2.8 V. Every operating point therefore starts with gmin stepping.
option noopiter
save vrst vrref vbufsup#branch
op
let vset = v(vrst)
set vset = "$&vset"
echo "vrst_v = $vset"
let offset = (v(vrst) - v(vrref)) * 1e3
echo "offset_mv = $&offset"
let isup = i(vbufsup) * 1e6
echo "supply_ua = $&isup"

alter itest dc = 1u
op
let rout = ($vset - v(vrst)) / 1u / 1e3
echo "rout_kohm = $&rout"
alter itest dc = 0

save vrst vin
ac dec 20 100 1g
let closed = v(vrst) / v(vin)
wrdata loop.txt closed

save vrst vint
tran 2n 22u
let out_release = (abs(v(vrst) - $vset) gt 0.1m) * (time gt 1u) * (time lt 11u)
let out_recharge = (abs(v(vrst) - $vset) gt 0.1m) * (time gt 11u)
let settle_release = (vecmax(out_release * time) - 1u) * 1e6
let settle_recharge = (vecmax(out_recharge * time) - 11u) * 1e6
let settle = 0.5 * (settle_release + settle_recharge + abs(settle_release - settle_recharge))
meas tran vint_low_v find v(vint) at=10.9u
meas tran vrst_dip_v min v(vrst) from=11u to=12u
echo "settle_release_us = $&settle_release"
echo "settle_recharge_us = $&settle_recharge"
echo "settle_us = $&settle"
.endc

.end
