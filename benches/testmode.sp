Elbion test mode: 300 nA calibration, then injector codes 3 to 15 with the electrode pin open
.param vset=0.4 ifar=300n rsol=50k ripple=0 test=0 tcode=0
.include ../cells/elb_top.spice
.include common_channel.inc
.model elb_ctl d_cosim simulation="$ROOT/build/elb_cosim.so" delay=10p

.control
set label = cal
.include frame_read.inc

* CODES WITH THE PIN OPEN
alterparam rsol = 1T
alterparam ifar = 0
alterparam test = 1
foreach code 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam tcode = $code
  set label = code$code
  .include frame_read.inc
end
.endc
.end
