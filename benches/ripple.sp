Elbion 100 nA reading with and without a 20 mV square ripple on VDDA in phase with CLK
.param vset=0.7 ifar=100n rsol=50k ripple=0 test=0 tcode=0
.include ../cells/elb_top.spice
.include common_channel.inc
.model elb_ctl d_cosim simulation="$ROOT/build/elb_cosim.so" delay=10p

.control
set label = quiet
.include frame_read.inc

alterparam ripple = 20m
set label = ripple
.include frame_read.inc
.endc
.end
