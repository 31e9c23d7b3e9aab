Elbion crossings decided at a reference step late in the frame: code 31 to 32 and code 250 to 251
.param vset=0.7 ifar=100p rsol=50k ripple=0 test=0 tcode=1 ratio=1.0016856
.include ../cells/elb_top.spice
.include common_channel.inc

* CONTROLLER
* The bench's own build of the wrapper moves the frame on, at n = 20, to 260 clocks before the step that TCODE
* selects (1: code 32 at n = 26,876, 2: code 251 at n = 77,160), so the step falls at 2952.5 ns. TEST stays
* low, so the injector stays off.
.model elb_ctl d_cosim simulation="$ROOT/build/elb_cosim_late.so" delay=10p

* VINT PRESET
* Until 20 clocks before the step, 1 kOhm holds VINT half an LSB above VREF, which then holds code k - 1. It
* follows VREF within a fraction of a millivolt while VREF settles from code 0.
* The DAC's levels scale together over the corners, so the ratio of code k - 0.5 to code k - 1 holds there too.
* VINT rides 50 mV higher while VREF settles from code 0 and both comparator inputs slew, and comes down
* to its place by 1.9 us, before the hold.
vlift lift 0 pwl(0 50m 1.5u 50m 1.9u 0)
epreset preset_src 0 vol='v(xtop.vref) * ratio + v(lift)'
spreset preset_src xtop.xfe.vint preset_on 0 elb_preset
vpreset preset_on 0 pwl(0 1 2.7495u 1 2.75u 0)
.model elb_preset sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
* COUNT should come a few clocks after the step's n.
set latest = -1e6
set earliest = 1e6
foreach run 1 2
  if $run = 1
    alterparam tcode = 1
    alterparam ratio = 1.0016856
    set step = 26876
    set label = carry
  else
    alterparam tcode = 2
    alterparam ratio = 1.0009697
    set step = 77160
    set label = extension
  end
  * A frame that has not decided within 200 clocks of the step (2.95 us) stops at 5 us, and its lateness is
  * reported as 200 clocks, a lower bound, which the rows fail.
  reset
  stop when v(valid) > 0.9
  tran 1n 5u
  rusage time
  let last = length(time) - 1
  let half = v(vddd)[0] / 2
  let stop_us = time[last] * 1e6
  echo "stop_us_$label = $&stop_us"
  echo "points_$label = $&last"
  let late = 200
  if v(valid)[last] gt half
    .include count_read.inc
    echo "count_$label = $&count"
    let late = count - $step
  else
    echo "note: no decision within 200 clocks of the step for $label"
  end
  delete all
  echo "late_{$label}_clk = $&late"
  let highest = 0.5 * ($latest + late + abs($latest - late))
  let lowest = 0.5 * ($earliest + late - abs($earliest - late))
  set latest = "$&highest"
  set earliest = "$&lowest"
end
echo "late_max_clk = $latest"
echo "late_min_clk = $earliest"
.endc
.end
