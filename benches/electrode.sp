Elbion front end electrode potential at 20 pA and 600 nA, reset held

.param vset=0.7
.param ifar=20p
.param step=0

* SUPPLIES
* A step in the mean supply, reported apart from the ripple row as the electrode's supply rejection
vdda vdda_dc 0 {vdd}
vstep vdda vdda_dc pwl(0 0 100n 0 100.1n {step})
vddd vddd 0 {vddd}

* BIAS AND REFERENCES
iota ib_ota 0 1u
icmp ib_cmp 0 1u
vsetsrc vsetsrc 0 {vset}
rset vsetsrc vset 1k
vrstsrc vrstsrc 0 2.0
rrst vrstsrc vrst 5k
vrefsrc vrefsrc 0 1.0
rref vrefsrc vref 10k

* CONTROLS
vrstctl rstsrc 0 {vdd}
rrstctl rstsrc rst 1k
vrstbctl rstbsrc 0 0
rrstbctl rstbsrc rstb 1k
vclk clksrc 0 0
rclk clksrc clk 100
ven ensrc 0 {vddd}
ren ensrc en 100
ccmp cmp 0 5f

* ELECTRODE
cpad we 0 1p
rsol we ele 50k
cdl ele 0 100p
ifar ele 0 {ifar}

xfe vset we vrst vref rst rstb clk en cmp ib_ota ib_cmp vdda vddd 0 elb_frontend

.control
save v(we) v(vset) v(xfe.gate)
op
let we_low = v(we)
let gate_low = v(xfe.gate)
let offset_mv = 1000 * (v(we) - v(vset))
set we_20p = "$&we_low"
set gate_20p = "$&gate_low"
set offset = "$&offset_mv"

alterparam ifar=600n
reset
op
let shift_mv = 1000 * (v(we) - $we_20p)
let offset_mv = $offset
let gate_20p_v = $gate_20p
let gate_600n_v = v(xfe.gate)
print shift_mv offset_mv gate_20p_v gate_600n_v

* SUPPLY STEP
* A 10 mV step of VDDA at 100 nA moves WE for a while, and the double layer takes the difference from the
* conveyor. The figure is that current over the span of a 100 nA conversion, as a share of the reading.
alterparam ifar=100n
alterparam step=10m
reset
save v(we) v(ele)
tran 2n 2.4u
let extra = (v(we) - v(ele)) / 50k - 100n
meas tran extra_a avg extra from=0.15u to=2.35u
meas tran we_peak_v max v(we) from=0.1u to=2.4u
meas tran we_start_v find v(we) at=0.09u
let supply_step_pct = 100 * extra_a / 100n
let supply_step_we_mv = 1000 * (we_peak_v - we_start_v)
print supply_step_pct supply_step_we_mv
.endc

.end
