Elbion conversion of 300, 100, 600 and 30 nA and 2 uA by the whole channel
.param vset=0.7 ifar=300n rsol=50k ripple=0 test=0 tcode=0
.include ../cells/elb_top.spice
.include common_channel.inc
.model elb_ctl d_cosim simulation="$ROOT/build/elb_cosim.so" delay=10p

.control
foreach current 300n 100n 600n 30n 2u
  alterparam ifar = $current
  set label = "$current"
  .include frame_read.inc
end
.endc
.end
