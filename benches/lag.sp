Elbion comparator tracking lag on the front end's own VINT ramps at 300 nA and 600 nA

* The lag is the mean number of clocks by which a ramp crossing is decided after VINT meets VREF, as the
* reading I = G / (COUNT - 0.5 - L) takes it. For a crossing at clock phase f, the deciding edge comes
* ceil(f + L) clocks after the last edge before it, so over crossings spread evenly across a clock,
* L = mean(deciding edge - crossing) / T - 0.5. The deck prints the eight clock phases, an eighth of a clock apart,
* and tools/readout.py takes their mean.
* The front end is the one the whole channel uses (extracted where the configuration has its layout), so the
* lag includes its own wiring on VINT, the followers and the latch.

.param ifar=300n
.param phase=0

* SUPPLIES AND BIAS
* The two 1 uA sinks stand for elb_bias.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdrv vdrv 0 {vddd}
iota ib_ota 0 1u
icmp ib_cmp 0 1u
vset vset 0 0.7

* REFERENCES
* VREF sits mid-range as the sample-and-hold holds it; VRST starts the ramp 100 mV above it, which 600 nA
* crosses 33 ns after the release, three clocks of settled ramp before the crossing.
vrefsrc vrefsrc 0 1.5
rref vrefsrc vref 10k
cref vref 0 1p
vrstsrc vrstsrc 0 1.6
rrst vrstsrc vrst 5k

* CONTROLS
* The reset is released at 50 ns on VDDA levels, as from the level shifters. The clock's phase moves in
* eighths of a clock against the release, and with it the phase of the crossing.
vrst rst 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vrstb rstb 0 pwl(0 0 50n 0 50.2n {vdd})
vclk_src clk_src 0 pulse(0 {vddd} {2n + phase * 10n} 100p 100p 4.9n 10n)
xclk_buf clk clk_src vdrv 0 sg13g2_buf_2
ven en 0 {vddd}
xload load cmp vdrv 0 sg13g2_inv_1

* ELECTRODE
* The operating point is taken with the current flowing, through the reset switch, so the loop starts settled.
cpad we 0 1p
rsol we ele 50k
cdl ele 0 100p
ifar ele 0 {ifar}

xfe vset we vrst vref rst rstb clk en cmp ib_ota ib_cmp vdda vddd 0 elb_frontend

.control
save v(cmp) v(clk) v(xfe.vint) v(vref) v(vddd)
foreach current 300n 600n
  foreach step 0 1 2 3 4 5 6 7
    let fraction = $step / 8
    alterparam ifar = $current
    alterparam phase = $&fraction
    reset
    tran 1n 300n
    let half = 0.5 * v(vddd)[0]
    meas tran t_cross when v(xfe.vint)=v(vref) fall=1 td=51n
    meas tran t_decided when v(cmp)=$&half rise=1 td=51n
    meas tran t_edge when v(clk)=$&half rise=last from=51n to=$&t_decided
    let clocks = (t_edge - t_cross) / 10n
    echo "edge_{$current}_{$step}_clk = $&clocks"
  end
  rusage time
end
.endc

.end
