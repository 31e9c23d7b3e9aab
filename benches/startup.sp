Elbion power-up: the first frame after supplies ramp from zero, against a frame from the operating point
.param vset=0.4 ifar=300n rsol=50k test=0 tcode=0 up=1 tramp=1u twait=0
.include ../cells/elb_top.spice
.model elb_ctl d_cosim simulation="$ROOT/build/elb_cosim.so" delay=10p

* SUPPLIES AND BIAS
* With up = 0, VDDA, VDDD, the bias current and the faradaic current rise together from zero over tramp; with
* up = 1 they stand at their values from the start. The clock and RST_N wait twait.
vsupply vdda 0 pwl(0 {up*vdd} {tramp} {vdd})
vddd vddd_pin 0 pwl(0 {up*vddd} {tramp} {vddd})
rvddd vddd_pin vddd 1
cvddd vddd vddd_esr 1n
resr vddd_esr 0 0.1
ibias vdda ibias pwl(0 {up*1u} {tramp} 1u)
cibias ibias 0 1p

* ELECTRODE
vsetsrc vset_src 0 {vset}
rset vset_src vset 10k
cpad we 0 1p
rsol we ele {rsol}
cdl ele 0 100p
ifar ele 0 pwl(0 {up*ifar} {tramp} {ifar})

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vddd} {twait+2.5n} 100p 100p 4.9n 10n)
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 {twait+10n} 0 {twait+10.1n} {vddd})
rrstn rstn_src rst_n 1k
.include channel_core.inc
.save v(we) v(ele) v(vset_src)

.control
* FRAME FROM THE OPERATING POINT
set label = steady
.include frame_read.inc
set steady = "$&count"

* FRAMES AFTER POWER-UP
* Every node starts at 0 V. RST_N rises 40 us after the ramp, and a frame that has not decided 3 us later is
* reported as decided then, a lower bound on its lateness that the rows fail. Steps may reach 100 ns, which only
* the quiet power-up takes, because the clock's edges hold a frame's steps under a nanosecond. A vector lives in
* the plot of its run, so the figures carried from run to run are variables.
alterparam up = 0
set worst_peak = -1e3
set worst_release = -1e3
foreach ramp 1u 10u
  alterparam tramp = $ramp
  let wait = $ramp + 40u
  alterparam twait = $&wait
  set label = ramp$ramp
  reset
  stop when v(valid) > 0.9
  let tstop = $ramp + 43u
  tran 1n $&tstop 0 100n uic
  rusage time
  let last = length(time) - 1
  let half = v(vddd)[last] / 2
  let target = v(vset_src)[last]
  let stop_us = time[last] * 1e6
  echo "stop_us_$label = $&stop_us"
  echo "points_$label = $&last"

  * ELECTRODE AT POWER-UP
  let release = $ramp + 40u + 10n
  meas tran we_max max v(we) from=0 to=$&release
  meas tran we_release find v(we) at=$&release
  meas tran ele_release find v(ele) at=$&release
  let peak_mv = (we_max - target) * 1e3
  let release_mv = (we_release - target) * 1e3
  let ele_mv = (ele_release - target) * 1e3
  echo "we_peak_{$label}_mv = $&peak_mv"
  echo "we_release_{$label}_mv = $&release_mv"
  echo "ele_release_{$label}_mv = $&ele_mv"
  if peak_mv gt $worst_peak
    set worst_peak = "$&peak_mv"
  end
  if release_mv gt $worst_release
    set worst_release = "$&release_mv"
  end

  * FIRST FRAME
  if v(valid)[last] gt half
    .include count_read.inc
    echo "count_$label = $&count"
    let late = count - $steady
  else
    let late = floor((time[last] - release) / 10n) - $steady
    echo "note: no decision within 3 us of the release for $label"
  end
  echo "first_{$label}_clk = $&late"
  delete all
end
echo "we_peak_mv = $worst_peak"
echo "we_release_mv = $worst_release"

* DOUBLE LAYER AT 20 PA
* No frame follows. What the conveyor's loop leaves on the double layer above VSET, only 20 pA takes away.
alterparam ifar = 20p
alterparam tramp = 10u
alterparam twait = 50u
reset
tran 1n 50.01u 0 100n uic
rusage time
let last = length(time) - 1
let target = v(vset_src)[last]
let stop_us = time[last] * 1e6
echo "stop_us_low = $&stop_us"
echo "points_low = $&last"
let ele_mv = (v(ele)[last] - target) * 1e3
echo "ele_release_low_mv = $&ele_mv"
.endc
.end
