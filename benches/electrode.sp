Elbion front end electrode potential at 20 pA and 600 nA, reset held

.param vset=0.7
.param ifar=20p

* SUPPLIES
vdda vdda 0 {vdd}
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
.endc

.end
