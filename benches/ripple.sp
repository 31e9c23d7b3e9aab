Elbion 100 nA reading with and without a 20 mV square ripple on VDDA in phase with CLK
.param vset=0.7 ifar=100n rsol=50k ripple=0 test=0 tc3=0 tc2=0 tc1=0 tc0=0
.include ../cells/elb_top.spice
.include common_channel.inc
.save v(valid) v(over) v(under) v(vddd) v(xtop.xfe.vint)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16)

.control
* An error line voids the whole deck, so a frame without VALID ends the run there.
alterparam ripple = 0
set current = quiet
reset
stop when v(valid) > 0.9
tran 1n 12u
delete all
rusage time
let last = length(time) - 1
let half = v(vddd)[0] / 2
if v(valid)[last] lt half
  echo "error: no VALID within 12 us for $current"
  quit
end
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if v(c$bit)[last] gt half
    let count = count + weight
  end
  let weight = weight * 2
end
let over = v(over)[last] gt half
let under = v(under)[last] gt half
let vint_start = v(xtop.xfe.vint)[0]
let stop_us = time[last] * 1e6
echo "count_$current = $&count"
echo "over_$current = $&over"
echo "under_$current = $&under"
echo "vint_start_$current = $&vint_start"
echo "stop_us_$current = $&stop_us"

alterparam ripple = 20m
set current = ripple
reset
stop when v(valid) > 0.9
tran 1n 12u
delete all
rusage time
let last = length(time) - 1
let half = v(vddd)[0] / 2
if v(valid)[last] lt half
  echo "error: no VALID within 12 us for $current"
  quit
end
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if v(c$bit)[last] gt half
    let count = count + weight
  end
  let weight = weight * 2
end
let over = v(over)[last] gt half
let under = v(under)[last] gt half
let vint_start = v(xtop.xfe.vint)[0]
let stop_us = time[last] * 1e6
echo "count_$current = $&count"
echo "over_$current = $&over"
echo "under_$current = $&under"
echo "vint_start_$current = $&vint_start"
echo "stop_us_$current = $&stop_us"
.endc
.end
