Reference path from the controller to VREF across table steps
.param start=32 static=0
.param s0={start-2*floor(start/2)} s1={floor(start/2)-2*floor(start/4)} s2={floor(start/4)-2*floor(start/8)}
.param s3={floor(start/8)-2*floor(start/16)} s4={floor(start/16)-2*floor(start/32)}
.param s5={floor(start/32)-2*floor(start/64)} s6={floor(start/64)-2*floor(start/128)} s7={floor(start/128)}

* TOLERANCES
* As in the whole-channel decks, which keep their counts with these and halve the time points.
.option abstol=1e-10 chgtol=1e-13

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDD vddd_pin 0 {vddd}
RVDDD vddd_pin vddd 1
CVDDD vddd 0 1n
IBIAS vdda ibias 1u
XBIAS ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
ROTA vdda ib_ota 1meg
RCMP vdda ib_cmp 1meg
RRST vdda ib_rst 1meg
RINJ vdda ib_inj 1meg

* CLOCK AND RESET
* CLK rises at 2.5 ns + j x 10 ns, and RST_N rises at 50 ns.
VCLK clk_src 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
RCLK clk_src clk 100
VRSTN rstn_src 0 pwl(0 0 50n 0 50.1n {vddd})
RRSTN rstn_src rst_n 1k
xbclk clk_i clk vddd 0 sg13g2_buf_4
xbrst rstn_i rst_n vddd 0 sg13g2_buf_1
xbcmp cmp_b 0 vddd 0 sg13g2_buf_1

* START CODE
* The bench's build of the controller jumps, when RST_N rises, to 260 clocks before the step of this code.
VS7 start7 0 {s7*vddd}
VS6 start6 0 {s6*vddd}
VS5 start5 0 {s5*vddd}
VS4 start4 0 {s4*vddd}
VS3 start3 0 {s3*vddd}
VS2 start2 0 {s2*vddd}
VS1 start1 0 {s1*vddd}
VS0 start0 0 {s0*vddd}

* CONTROLLER
* TEST and TCODE are tied low, and the comparator output is held at 0, so no crossing ends the frame.
.model elb_ctl d_cosim simulation="$ROOT/build/elb_cosim_preset.so" delay=10p
.model elb_to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p
.model elb_from_logic dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.model elb_invert d_inverter rise_delay=10p fall_delay=10p

ain [start7 start6 start5 start4 start3 start2 start1 start0 clk_i rstn_i cmp_b 0 0 0 0 0]
+ [d_start7 d_start6 d_start5 d_start4 d_start3 d_start2 d_start1 d_start0 d_clk d_rstn d_cmp d_test d_tcode3
+ d_tcode2 d_tcode1 d_tcode0] elb_to_logic
* The clock and reset inputs also drive a bridge into 1 MOhm, so each of their events ends an analog step, as in
* elb_top.
aprobe [d_clk d_rstn] [p_clk p_rstn] elb_from_logic
rp_clk p_clk 0 1meg
rp_rstn p_rstn 0 1meg
actl [d_start7 d_start6 d_start5 d_start4 d_start3 d_start2 d_start1 d_start0 d_clk d_rstn d_cmp d_test d_tcode3
+ d_tcode2 d_tcode1 d_tcode0] [d_cmp_en d_integrate d_hold d_bin4 d_bin3 d_bin2 d_bin1 d_bin0 d_th7 d_th6 d_th5 d_th4
+ d_th3 d_th2 d_th1 d_inj_en d_inj3 d_inj2 d_inj1 d_inj0 d_count16 d_count15 d_count14 d_count13 d_count12 d_count11
+ d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_over d_under
+ d_valid] elb_ctl

* OUTPUT DRIVERS
* As in elb_top, bridges with the edges and 1 kOhm of sg13g2_buf_2 and sg13g2_inv_2. With static = 1 the code
* drivers give code 255 at the operating point, where the controller drives 0, so the DAC's top level can be read.
.model elb_code_true dac_bridge out_low={static*vddd} out_high={vddd} t_rise=100p t_fall=100p
.model elb_code_comp dac_bridge out_low=0 out_high={(1-static)*vddd} t_rise=100p t_fall=100p
ainv_hold d_hold d_hold_n elb_invert
ainv_bin4 d_bin4 d_bin4_n elb_invert
ainv_bin3 d_bin3 d_bin3_n elb_invert
ainv_bin2 d_bin2 d_bin2_n elb_invert
ainv_bin1 d_bin1 d_bin1_n elb_invert
ainv_bin0 d_bin0 d_bin0_n elb_invert
ainv_th7 d_th7 d_th7_n elb_invert
ainv_th6 d_th6 d_th6_n elb_invert
ainv_th5 d_th5 d_th5_n elb_invert
ainv_th4 d_th4 d_th4_n elb_invert
ainv_th3 d_th3 d_th3_n elb_invert
ainv_th2 d_th2 d_th2_n elb_invert
ainv_th1 d_th1 d_th1_n elb_invert
adrive_hold [d_hold d_hold_n] [hold_x hold_nx] elb_from_logic
adrive_true [d_bin4 d_bin3 d_bin2 d_bin1 d_bin0 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1]
+ [bin4_x bin3_x bin2_x bin1_x bin0_x th7_x th6_x th5_x th4_x th3_x th2_x th1_x] elb_code_true
adrive_comp [d_bin4_n d_bin3_n d_bin2_n d_bin1_n d_bin0_n d_th7_n d_th6_n d_th5_n d_th4_n d_th3_n d_th2_n d_th1_n]
+ [bin4_nx bin3_nx bin2_nx bin1_nx bin0_nx th7_nx th6_nx th5_nx th4_nx th3_nx th2_nx th1_nx] elb_code_comp
rdrive_hold hold_x hold_c 1k
rdrive_hold_n hold_nx hold_n 1k
rdrive_bin4 bin4_x bin4_c 1k
rdrive_bin4_n bin4_nx bin4_n 1k
rdrive_bin3 bin3_x bin3_c 1k
rdrive_bin3_n bin3_nx bin3_n 1k
rdrive_bin2 bin2_x bin2_c 1k
rdrive_bin2_n bin2_nx bin2_n 1k
rdrive_bin1 bin1_x bin1_c 1k
rdrive_bin1_n bin1_nx bin1_n 1k
rdrive_bin0 bin0_x bin0_c 1k
rdrive_bin0_n bin0_nx bin0_n 1k
rdrive_th7 th7_x th7_c 1k
rdrive_th7_n th7_nx th7_n 1k
rdrive_th6 th6_x th6_c 1k
rdrive_th6_n th6_nx th6_n 1k
rdrive_th5 th5_x th5_c 1k
rdrive_th5_n th5_nx th5_n 1k
rdrive_th4 th4_x th4_c 1k
rdrive_th4_n th4_nx th4_n 1k
rdrive_th3 th3_x th3_c 1k
rdrive_th3_n th3_nx th3_n 1k
rdrive_th2 th2_x th2_c 1k
rdrive_th2_n th2_nx th2_n 1k
rdrive_th1 th1_x th1_c 1k
rdrive_th1_n th1_nx th1_n 1k

* REFERENCE PATH
xlhold hold_c hold_n shb_h sh_h vdda 0 elb_level_up
xdac bin0_c bin1_c bin2_c bin3_c bin4_c th1_c th2_c th3_c th4_c th5_c th6_c th7_c
+ bin0_n bin1_n bin2_n bin3_n bin4_n th1_n th2_n th3_n th4_n th5_n th6_n th7_n vdac vrref ib_dac vdda 0 elb_dac
xsh vdac vref sh_h shb_h vdda 0 elb_sample_hold

* LOADS
* Wire loads of elb_top, and the idle comparator's input for the front end.
cw_vref vref 0 10f
cw_vdac vdac 0 10f
cw_vrref vrref 0 5f
ccmp vref 0 20f

.control
* The switch drivers' latches need gmin stepping at every operating point.
option noopiter

* STATIC LEVELS
alterparam static = 1
reset
op
let vtop = v(vdac)
set vtop = "$&vtop"
alterparam static = 0
reset
op
let v0 = v(vdac)
let vtop = $vtop
let lsb = (vtop - v0) / 255
let lsb_mv = lsb * 1e3
echo "v0_v = $&v0"
echo "top_v = $vtop"
echo "lsb_mv = $&lsb_mv"
set v0 = "$&v0"
set lsb = "$&lsb"

* STEPS
* The step to code k falls on the 260th clock edge after RST_N, at 2642.55 ns, and code k is applied 100 clocks
* earlier. VREF is read 5 ns before the step, holding code k - 1, and 600 ns after it, tracking code k. The step
* time is the last crossing of V0 + (k - 0.5) x LSB, because the switch's turn-on kick crosses it at once.
set edge = 2642.55e-9
set before = 2637.55e-9
set after = 3242.55e-9
set level_worst = 0
set step_worst = 0
foreach code 32 245 246 247 255
  alterparam start = $code
  reset
  save vref
  tran 1n 3.25u
  meas tran held find v(vref) at=$before
  meas tran settled find v(vref) at=$after
  let middle = $v0 + ($code - 0.5) * $lsb
  meas tran crossed when v(vref)=$&middle cross=last from=$before to=$after
  let held_err = (held - $v0 - ($code - 1) * $lsb) / $lsb
  let settled_err = (settled - $v0 - $code * $lsb) / $lsb
  let step_clk = (crossed - $edge) / 10e-9
  echo "held_err_lsb_$code = $&held_err"
  echo "level_err_lsb_$code = $&settled_err"
  echo "step_err_clk_$code = $&step_clk"
  let worst = $level_worst
  let worst = 0.5 * (worst + abs(held_err) + abs(worst - abs(held_err)))
  let worst = 0.5 * (worst + abs(settled_err) + abs(worst - abs(settled_err)))
  set level_worst = "$&worst"
  let worst = $step_worst
  let worst = 0.5 * (worst + abs(step_clk) + abs(worst - abs(step_clk)))
  set step_worst = "$&worst"
  rusage time
end
echo "level_err_lsb = $level_worst"
echo "step_err_clk = $step_worst"
.endc

.end
