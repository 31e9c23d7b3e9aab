* FRONT END AT REST FOR THE MODEL
* The drawn front end with the integrator released and VINT held by a source on its own net, so the source's
* current is every leakage into VINT at that level, and with a CCVS across it the noise current into the
* integrator. The comparator's clock is stopped.
.param ifar=0 vhold=1.9 vlevel=1.0 vstart=2.0

* At the slow corner no operating point converged without a shunt on every node. At 1e15 Ohm it adds at most
* 2 fA to the leakage at VINT.
.option rshunt=1e15

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 1u
xbias ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
rrst_bias vdda ib_rst 1meg
rdac_bias vdda ib_dac 1meg
rinj_bias vdda ib_inj 1meg
vset vset 0 0.7

* REFERENCES AND CONTROLS
vrst vrst 0 {vstart}
vref vref 0 {vlevel}
vrsw rst 0 0
vrswb rstb 0 {vdd}
vclk clk 0 0
ven en 0 0

* ELECTRODE
* The injector is left out: with it off, no operating point near the top of the window converged, by any
* stepping. Its own bench holds its off leakage into WE at 70 C (injector_leak).
cpad we 0 1p
rsol we ele 50k
cdl ele 0 100p
ifar ele 0 dc {ifar} ac 1

xfe vset we vrst vref rst rstb clk en cmp ib_ota ib_cmp vdda vddd 0 elb_frontend
vhold xfe.vint 0 {vhold}
hsense noise_out 0 vhold 1
