Elbion ramp: the reading's offset L + D and the release pedestal on the front end's own ramps

.param vset=0.7 ifar=300n rsol=50k test=0 c0=0 c1=0 c2=0 c3=0 phase=0 iunit=1.9531u

* The whole-channel tolerances, because these ramps stand for the channel's own.
.option abstol=1e-10 chgtol=1e-13

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vset vset 0 {vset}
ibias vdda ibias 1u
xbias ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
rrst_bias vdda ib_rst 1meg
rdac_bias vdda ib_dac 1meg

* REFERENCE LEVELS
* A quarter of the DAC's offset current into one of its load units gives V0, and into two units VRST = 2 V0, so
* both follow the corner's rppd as the DAC's levels do. VREF is then held behind the sample-and-hold's
* impedance, and VRST behind the reset buffer's output resistance on its 2 pF decoupling capacitor and wire.
* Without the decoupling the RSTB edge kicked VRST by 0.23 V through the switch at the slow corner.
iv0 vdda v0_rep {iunit}
xrv0a v0_rep nv0 0 rppd w=0.5u l=503.85u
xrv0b nv0 0 0 rppd w=0.5u l=503.85u
iv2 vdda v2_rep {iunit}
xrv2a v2_rep nv2a 0 rppd w=0.5u l=503.85u
xrv2b nv2a nv2b 0 rppd w=0.5u l=503.85u
xrv2c nv2b nv2c 0 rppd w=0.5u l=503.85u
xrv2d nv2c 0 0 rppd w=0.5u l=503.85u
evref vrefsrc 0 v0_rep 0 1
rref vrefsrc vref 10k
cref vref 0 1p
evrst vrstsrc 0 v2_rep 0 1
rrst vrstsrc vrst 20
crst vrst 0 2.02p

* CLOCK AND RELEASE
* The release is the controller's integrate output, a VDDD edge 20 ps after the sixth clock edge, through the
* kit buffer and inverter that drive the level shifter in the channel. {phase} moves it in eighths of a clock
* against the comparator's clock, so the crossings spread over a clock.
vclk clk_src 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
xbclk clk clk_src vddd 0 sg13g2_buf_4
cw_clk clk 0 15f
vint int_src 0 pwl(0 0 {52.52n + phase*10n} 0 {52.62n + phase*10n} {vddd})
xbint int_c int_src vddd 0 sg13g2_buf_2
xiint int_n int_src vddd 0 sg13g2_inv_2
xlint int_c int_n rstb rst vdda 0 elb_level_up
cw_rst rst 0 5f
cw_rstb rstb 0 5f
ven en 0 {vddd}
xbcmp cmp_b cmp vddd 0 sg13g2_buf_1

* ELECTRODE
* The Randles cell, or with rsol = 1T an open pin whose current comes from the injector, as in test mode.
cpad we 0 1p
rsol we ele {rsol}
cdl ele 0 100p
ifar ele 0 {ifar}

* INJECTOR
* Its controls are static in a run and come from level shifters in the channel, so they are VDDA levels
* behind the shifters' output resistance.
vinj_en inj_en_s 0 {test*vdd}
vinj_enb inj_enb_s 0 {(1-test)*vdd}
vinj0 inj0_s 0 {c0*vdd}
vinj1 inj1_s 0 {c1*vdd}
vinj2 inj2_s 0 {c2*vdd}
vinj3 inj3_s 0 {c3*vdd}
rinj_en inj_en_s inj_en 2k
rinj_enb inj_enb_s inj_enb 2k
rinj0 inj0_s inj0 2k
rinj1 inj1_s inj1 2k
rinj2 inj2_s inj2 2k
rinj3 inj3_s inj3 2k
xinj we inj_en inj_enb inj0 inj1 inj2 inj3 ib_inj vdda 0 elb_injector

xfe vset we vrst vref rst rstb clk en cmp ib_ota ib_cmp vdda vddd 0 elb_frontend

* STOP
* Each ramp ends once the comparator has decided, so its window can be sized for twice the expected charge.
bstop decided 0 v = v(cmp) / {vddd} * u(time - 53n)

.control
save v(xfe.vint) v(vref) v(vrst) v(clk) v(cmp) v(vddd) v(decided) evrst#branch

* RELEASE PEDESTAL
* 20 pA, released at a clock edge. While VINT floats the comparator kicks it by up to several millivolts in every
* evaluation, so the charge that the release leaves is read in the second half of the precharge phases of
* clocks 6 to 10, less VRST before the release. The mean over the five clocks after the release less that over
* the five before, as the model bench takes it, holds the kicks too. A charge tolerance of 0.1 fC is 0.5 mV
* on VINT, so this run takes the default.
alterparam ifar = 20p
reset
option chgtol=1e-14
tran 20p 160n
meas tran before avg v(xfe.vint) from=2.5n to=52.5n
meas tran after avg v(xfe.vint) from=62.5n to=112.5n
meas tran level avg v(vrst) from=2.5n to=52.5n
meas tran quiet6 avg v(xfe.vint) from=109n to=111.5n
meas tran quiet7 avg v(xfe.vint) from=119n to=121.5n
meas tran quiet8 avg v(xfe.vint) from=129n to=131.5n
meas tran quiet9 avg v(xfe.vint) from=139n to=141.5n
meas tran quiet10 avg v(xfe.vint) from=149n to=151.5n
let pedestal_mv = ((quiet6 + quiet7 + quiet8 + quiet9 + quiet10) / 5 - level) * 1e3
let pedestal_mean_mv = (after - before) * 1e3
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_mean_mv = $&pedestal_mean_mv"
let v0 = v(vref)[0]
echo "v0_v = $&v0"
set v0 = "$&v0"
let vrst0 = v(vrst)[0]
echo "vrst_v = $&vrst0"
rusage time
delete all
option chgtol=1e-13

* RAMPS WITH THE ELECTRODE
* Four phases a quarter of a clock apart at the slopes of the 300 and 600 nA rows, which keeps the bench near
* 15 CPU minutes a corner. The 30 nA row allows 3 clocks, so one phase suffices there, and the 100 nA ramp
* only places the charge line.
set label = "600n"
alterparam ifar = 600n
let value = 120n + 2 * 220f * $v0 / 600n
set stop = "$&value"
foreach step 0 2 4 6
  .include ramp_run.inc
end
set label = "300n"
alterparam ifar = 300n
let value = 120n + 2 * 220f * $v0 / 300n
set stop = "$&value"
foreach step 0 2 4 6
  .include ramp_run.inc
end
set label = "100n"
alterparam ifar = 100n
let value = 120n + 2 * 220f * $v0 / 100n
set stop = "$&value"
foreach step 0
  .include ramp_run.inc
end
set label = "30n"
alterparam ifar = 30n
let value = 120n + 2 * 220f * $v0 / 30n
set stop = "$&value"
foreach step 0
  .include ramp_run.inc
end

* RAMPS WITH THE PIN OPEN
* Injector codes 15, 8 and 3 (600, 320 and 120 nA), at VSET 0.4 V alone, as the test-mode rows are.
let vset_now = @vset[dc]
if vset_now < 0.55
  alterparam rsol = 1T
  alterparam ifar = 0
  alterparam test = 1
  set label = "code15"
  alterparam c0 = 1
  alterparam c1 = 1
  alterparam c2 = 1
  alterparam c3 = 1
  let value = 120n + 2 * 220f * $v0 / 600n
  set stop = "$&value"
  foreach step 0 2 4 6
    .include ramp_run.inc
  end
  set label = "code8"
  alterparam c0 = 0
  alterparam c1 = 0
  alterparam c2 = 0
  alterparam c3 = 1
  let value = 120n + 2 * 220f * $v0 / 320n
  set stop = "$&value"
  foreach step 0 2 4 6
    .include ramp_run.inc
  end
  set label = "code3"
  alterparam c0 = 1
  alterparam c1 = 1
  alterparam c2 = 0
  alterparam c3 = 0
  let value = 120n + 2 * 220f * $v0 / 120n
  set stop = "$&value"
  foreach step 0
    .include ramp_run.inc
  end
end
.endc

.end
