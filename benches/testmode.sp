Elbion test mode: 300 nA calibration, then injector codes 3 to 15 with the electrode pin open
.param vset=0.4 ifar=300n rsol=50k ripple=0 test=0 tc3=0 tc2=0 tc1=0 tc0=0
.include ../cells/elb_top.spice
.include common_channel.inc
.save v(valid) v(over) v(under) v(vddd) v(xtop.xfe.vint)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16)

.control
* An error line voids the whole deck, so a frame without VALID ends the run there.
alterparam ifar = 300n
set current = cal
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

* Test codes with the electrode pin open
alterparam rsol = 1T
alterparam ifar = 0
alterparam test = 1

alterparam tc0 = 1
alterparam tc1 = 1
alterparam tc2 = 0
alterparam tc3 = 0
set current = code3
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

alterparam tc0 = 0
alterparam tc1 = 0
alterparam tc2 = 1
alterparam tc3 = 0
set current = code4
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

alterparam tc0 = 1
alterparam tc1 = 0
alterparam tc2 = 1
alterparam tc3 = 0
set current = code5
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

alterparam tc0 = 0
alterparam tc1 = 1
alterparam tc2 = 1
alterparam tc3 = 0
set current = code6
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

alterparam tc0 = 1
alterparam tc1 = 1
alterparam tc2 = 1
alterparam tc3 = 0
set current = code7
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

alterparam tc0 = 0
alterparam tc1 = 0
alterparam tc2 = 0
alterparam tc3 = 1
set current = code8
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

alterparam tc0 = 1
alterparam tc1 = 0
alterparam tc2 = 0
alterparam tc3 = 1
set current = code9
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

alterparam tc0 = 0
alterparam tc1 = 1
alterparam tc2 = 0
alterparam tc3 = 1
set current = code10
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

alterparam tc0 = 1
alterparam tc1 = 1
alterparam tc2 = 0
alterparam tc3 = 1
set current = code11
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

alterparam tc0 = 0
alterparam tc1 = 0
alterparam tc2 = 1
alterparam tc3 = 1
set current = code12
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

alterparam tc0 = 1
alterparam tc1 = 0
alterparam tc2 = 1
alterparam tc3 = 1
set current = code13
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

alterparam tc0 = 0
alterparam tc1 = 1
alterparam tc2 = 1
alterparam tc3 = 1
set current = code14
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

alterparam tc0 = 1
alterparam tc1 = 1
alterparam tc2 = 1
alterparam tc3 = 1
set current = code15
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
