* SUPPLIES AND BIAS
* The ripple is a square in phase with CLK, centred on the supply at which the operating point is taken.
vsupply vdda_dc 0 {vdd}
vcentre vdda_sq vdda_dc pwl(0 0 2.5n 0 2.6n {-ripple/2})
vripple vdda vdda_sq pulse(0 {ripple} 2.5n 100p 100p 4.9n 10n)
* The logic supply arrives through its pin and board with a local decoupling and its ESR. Without the ESR a
* frame of one mismatch sample stopped at a decision edge with a time step too small (design notes).
vddd vddd_pin 0 {vddd}
rvddd vddd_pin vddd 1
cvddd vddd vddd_esr 1n
resr vddd_esr 0 0.1
* The bias reference reaches its pin as a current with the pad's capacitance.
ibias vdda ibias 1u
cibias ibias 0 1p

* ELECTRODE
* Randles cell with the faradaic current across its double layer, and the pad.
vsetsrc vset_src 0 {vset}
rset vset_src vset 1k
cpad we 0 1p
rsol we ele {rsol}
cdl ele 0 100p
ifar ele 0 {ifar}

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
rclk clk_src clk 100
* RST_N rises 7.5 ns after the first clock edge, and the release follows 10 clocks later. The frame starts from its
* operating point, so no longer reset is needed.
vrstn rstn_src 0 pwl(0 0 10n 0 10.1n {vddd})
rrstn rstn_src rst_n 1k

.include channel_core.inc
