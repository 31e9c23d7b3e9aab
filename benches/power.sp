Elbion analog supply power while converting 100 nA with the comparator clocked
.param vset=0.7 ifar=100n rsol=50k ripple=0 test=0 tcode=0
.include ../cells/elb_top.spice
.include common_channel.inc
.model elb_ctl d_cosim simulation="$ROOT/build/elb_cosim.so" delay=10p
.save v(vdda) i(vsupply)

.control
* The window starts after the release and ends before the 100 nA crossing, so no frame needs to finish.
tran 1n 1.9u
rusage time
let points = length(time) - 1
let stop_us = time[points] * 1e6
echo "stop_us_window = $&stop_us"
echo "points_window = $&points"
let pw = -v(vdda) * i(vsupply)
meas tran analog_w avg pw from=0.3u to=1.9u
let analog_uw = analog_w * 1e6
print analog_uw
.endc
.end
