Elbion crossings decided at a reference step late in the frame: code 31 to 32 and code 250 to 251
.param vset=0.7 ifar=100p rsol=50k ripple=0 test=0 tcode=1 ratio=1.0016856
.include ../cells/elb_top.spice
.include common_channel.inc

* CONTROLLER
* The bench's own build of the wrapper starts the frame 260 clocks before the step that TCODE selects
* (1: code 32 at n = 26,876, 2: code 251 at n = 77,160). TEST stays low, so the injector stays off.
.model elb_ctl d_cosim simulation="$ROOT/build/elb_cosim_late.so" delay=10p

* VINT PRESET
* Until 20 clocks before the step, 100 kOhm holds VINT half an LSB above VREF, which then holds code k - 1.
* The DAC's levels scale together over the corners, so the ratio of code k - 0.5 to code k - 1 holds there too.
epreset preset_src 0 vol='v(xtop.vref) * ratio'
spreset preset_src xtop.xfe.vint preset_on 0 elb_preset
vpreset preset_on 0 pwl(0 1 2.4495u 1 2.45u 0)
.model elb_preset sw vt=0.5 vh=0.1 ron=100k roff=1e15

.control
* The step is the 260th clock edge after RST_N, so COUNT should come a few clocks after its n.
set worst = 0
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
  .include frame_read.inc
  let late = count - $step
  echo "late_{$label}_clk = $&late"
  let highest = 0.5 * ($worst + late + abs($worst - late))
  set worst = "$&highest"
end
echo "late_clk = $worst"
.endc
.end
