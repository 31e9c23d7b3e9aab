* ONE FRAME
* Each run starts from its own operating point in reset, because the electrode takes 40 us to settle after a
* step. A frame without VALID ends the deck with an error line, which voids it.
reset
stop when v(valid) > 0.9
tran 1n 12u
delete all
rusage time
let last = length(time) - 1
let half = v(vddd)[0] / 2
if v(valid)[last] lt half
  echo "error: no VALID within 12 us for $label"
  quit
end

* COUNT
.include count_read.inc
let over = v(over)[last] gt half
let under = v(under)[last] gt half
let vint_start = v(xtop.xfe.vint)[0]
let stop_us = time[last] * 1e6
echo "count_$label = $&count"
echo "over_$label = $&over"
echo "under_$label = $&under"
echo "vint_start_$label = $&vint_start"
echo "stop_us_$label = $&stop_us"
echo "points_$label = $&last"
