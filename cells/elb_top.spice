.subckt elb_top VDDA VDDD VSS IBIAS VSET WE CLK RST_N TEST TCODE3 TCODE2 TCODE1 TCODE0 COUNT16 COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 OVER UNDER VALID

* ANALOG BLOCKS
xbias IBIAS ib_ota ib_cmp ib_rst ib_dac ib_inj VDDA VSS elb_bias
xfe VSET WE vrst vref rst rstb clk_i cmp_en_i cmp_o ib_ota ib_cmp VDDA VDDD VSS elb_frontend
xdac bin0_c bin1_c bin2_c bin3_c bin4_c th1_c th2_c th3_c th4_c th5_c th6_c th7_c
+ bin0_n bin1_n bin2_n bin3_n bin4_n th1_n th2_n th3_n th4_n th5_n th6_n th7_n vdac vrref ib_dac VDDA VSS elb_dac
xsh vdac vref sh_h shb_h VDDA VSS elb_sample_hold
xrb vrref vrst ib_rst VDDA VSS elb_reset_buffer
xinj WE inj_en_h inj_en_hb inj0_h inj1_h inj2_h inj3_h ib_inj VDDA VSS elb_injector

* WIRE LOADS
* Estimates for routing between blocks, until the top level is drawn.
cw_vref vref VSS 10f
cw_vdac vdac VSS 10f
cw_vrst vrst VSS 20f
cw_vrref vrref VSS 5f
cw_clk_i clk_i VSS 15f
cw_cmp_o cmp_o VSS 5f
cw_rst rst VSS 5f
cw_rstb rstb VSS 5f

* CONTROLLER
* The controller is the RTL built by Verilator, behind one input and one output vector. The testbench gives the
* d_cosim model elb_ctl, so a bench can run its own build of the wrapper.
.model elb_to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p
.model elb_from_logic dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.model elb_invert d_inverter rise_delay=10p fall_delay=10p

ain [clk_i rstn_i cmp_b test_i tcode3_i tcode2_i tcode1_i tcode0_i] [d_clk d_rstn d_cmp d_test d_tcode3 d_tcode2 d_tcode1 d_tcode0] elb_to_logic
* Each controller input also drives a bridge into 1 MOhm, whose breakpoint ends the analog step at the input's
* event. The co-simulation then answers within the step, and never has to cut back a step that has already
* passed its output (that cut-back ended whole-channel runs with a time step too small, cause unrecorded).
aprobe [d_clk d_rstn d_cmp d_test d_tcode3 d_tcode2 d_tcode1 d_tcode0] [p_clk p_rstn p_cmp p_test p_tcode3 p_tcode2 p_tcode1 p_tcode0] elb_from_logic
rp_clk p_clk VSS 1meg
rp_rstn p_rstn VSS 1meg
rp_cmp p_cmp VSS 1meg
rp_test p_test VSS 1meg
rp_tcode3 p_tcode3 VSS 1meg
rp_tcode2 p_tcode2 VSS 1meg
rp_tcode1 p_tcode1 VSS 1meg
rp_tcode0 p_tcode0 VSS 1meg
actl [d_clk d_rstn d_cmp d_test d_tcode3 d_tcode2 d_tcode1 d_tcode0] [d_cmp_en d_integrate d_hold d_bin4 d_bin3 d_bin2 d_bin1 d_bin0 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_inj_en d_inj3 d_inj2 d_inj1 d_inj0 d_count16 d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_over d_under d_valid] elb_ctl
aresult [d_count16 d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_over d_under d_valid] [COUNT16 COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 OVER UNDER VALID] elb_from_logic
aout [d_cmp_en d_inj_en d_inj3 d_inj2 d_inj1 d_inj0] [cmp_en_c inj_en_c inj3_c inj2_c inj1_c inj0_c] elb_from_logic

* OUTPUT DRIVERS
* Each output that crosses into VDDA leaves the controller through a buffer and an inverter (sg13g2_buf_2 and
* sg13g2_inv_2), which the simulation takes as bridges with the cells' 100 ps edges and 1 kOhm of drive.
ainv_integrate d_integrate d_integrate_n elb_invert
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
adrive [d_integrate d_hold d_bin4 d_bin3 d_bin2 d_bin1 d_bin0 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_integrate_n d_hold_n d_bin4_n d_bin3_n d_bin2_n d_bin1_n d_bin0_n d_th7_n d_th6_n d_th5_n d_th4_n d_th3_n d_th2_n d_th1_n]
+ [integrate_x hold_x bin4_x bin3_x bin2_x bin1_x bin0_x th7_x th6_x th5_x th4_x th3_x th2_x th1_x integrate_nx hold_nx bin4_nx bin3_nx bin2_nx bin1_nx bin0_nx th7_nx th6_nx th5_nx th4_nx th3_nx th2_nx th1_nx] elb_from_logic
rdrive_integrate integrate_x integrate_c 1k
rdrive_integrate_n integrate_nx integrate_n 1k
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

* LOGIC BOUNDARY
xbclk clk_i CLK VDDD VSS sg13g2_buf_4
xbrst rstn_i RST_N VDDD VSS sg13g2_buf_1
xbtest test_i TEST VDDD VSS sg13g2_buf_1
xbtc0 tcode0_i TCODE0 VDDD VSS sg13g2_buf_1
xbtc1 tcode1_i TCODE1 VDDD VSS sg13g2_buf_1
xbtc2 tcode2_i TCODE2 VDDD VSS sg13g2_buf_1
xbtc3 tcode3_i TCODE3 VDDD VSS sg13g2_buf_1
xbcmp cmp_b cmp_o VDDD VSS sg13g2_buf_1
xben cmp_en_i cmp_en_c VDDD VSS sg13g2_buf_2

* TEST PASS-THROUGH
* While RST_N is low these gates pass TEST and TCODE on as the controller does, so an operating point taken in
* reset has the injector set. Each gives the inverted phase, and an inverter the true one.
xrstb rst_b rstn_i VDDD VSS sg13g2_inv_1
xpinj_en inj_en_n test_i rst_b inj_en_c VDDD VSS sg13g2_a21oi_1
xtinj_en inj_en_t inj_en_n VDDD VSS sg13g2_inv_1
xpinj0 inj0_n tcode0_i rst_b inj0_c VDDD VSS sg13g2_a21oi_1
xtinj0 inj0_t inj0_n VDDD VSS sg13g2_inv_1
xpinj1 inj1_n tcode1_i rst_b inj1_c VDDD VSS sg13g2_a21oi_1
xtinj1 inj1_t inj1_n VDDD VSS sg13g2_inv_1
xpinj2 inj2_n tcode2_i rst_b inj2_c VDDD VSS sg13g2_a21oi_1
xtinj2 inj2_t inj2_n VDDD VSS sg13g2_inv_1
xpinj3 inj3_n tcode3_i rst_b inj3_c VDDD VSS sg13g2_a21oi_1
xtinj3 inj3_t inj3_n VDDD VSS sg13g2_inv_1

* LEVEL SHIFTERS
* The DAC shifts its own code bits.
xlintegrate integrate_c integrate_n rstb rst VDDA VSS elb_level_up
xlhold hold_c hold_n shb_h sh_h VDDA VSS elb_level_up
xlinj_en inj_en_t inj_en_n inj_en_h inj_en_hb VDDA VSS elb_level_up
xlinj0 inj0_t inj0_n inj0_h inj0_nc VDDA VSS elb_level_up
xlinj1 inj1_t inj1_n inj1_h inj1_nc VDDA VSS elb_level_up
xlinj2 inj2_t inj2_n inj2_h inj2_nc VDDA VSS elb_level_up
xlinj3 inj3_t inj3_n inj3_h inj3_nc VDDA VSS elb_level_up

.ends elb_top
