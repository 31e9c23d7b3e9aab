.subckt elb_top VDDA VDDD VSS IBIAS VSET WE CLK RST_N TEST TCODE3 TCODE2 TCODE1 TCODE0 COUNT16 COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 OVER UNDER VALID

* ANALOG BLOCKS
xbias IBIAS ib_ota ib_cmp ib_rst ib_dac ib_inj VDDA VSS elb_bias
xfe VSET WE vrst vref rst rstb clk_i cmp_en_i cmp_o ib_ota ib_cmp VDDA VDDD VSS elb_frontend
xdac d0_h d1_h d2_h d3_h d4_h t1_h t2_h t3_h t4_h t5_h t6_h t7_h vdac vrref ib_dac VDDA VSS elb_dac
xsh vdac vref sh_h shb_h VDDA VSS elb_sample_hold
xrb vrref vrst ib_rst VDDA VSS elb_reset_buffer
xinj WE inj_en_h inj0_h inj1_h inj2_h inj3_h ib_inj VDDA VSS elb_injector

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
* The controller is the RTL built by Verilator, behind one input and one output vector.
.model elb_ctl d_cosim simulation="$ROOT/build/elb_cosim.so" delay=10p
.model elb_to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p
.model elb_from_logic dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

ain [clk_i rstn_i cmp_b test_i tcode3_i tcode2_i tcode1_i tcode0_i] [d_clk d_rstn d_cmp d_test d_tcode3 d_tcode2 d_tcode1 d_tcode0] elb_to_logic
actl [d_clk d_rstn d_cmp d_test d_tcode3 d_tcode2 d_tcode1 d_tcode0] [d_cmp_en d_integrate d_hold d_bin4 d_bin3 d_bin2 d_bin1 d_bin0 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_inj_en d_inj3 d_inj2 d_inj1 d_inj0 d_count16 d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_over d_under d_valid] elb_ctl
aout [d_cmp_en d_integrate d_hold d_bin4 d_bin3 d_bin2 d_bin1 d_bin0 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_inj_en d_inj3 d_inj2 d_inj1 d_inj0] [cmp_en_c integrate_c hold_c bin4_c bin3_c bin2_c bin1_c bin0_c th7_c th6_c th5_c th4_c th3_c th2_c th1_c inj_en_c inj3_c inj2_c inj1_c inj0_c] elb_from_logic
aresult [d_count16 d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_over d_under d_valid] [COUNT16 COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 OVER UNDER VALID] elb_from_logic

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

* The muxes pass TEST and TCODE while RST_N is low, so an operating point taken in reset has the injector set.
xminj inj_en_m test_i inj_en_c rstn_i VDDD VSS sg13g2_mux2_1
xminj0 inj0_m tcode0_i inj0_c rstn_i VDDD VSS sg13g2_mux2_1
xminj1 inj1_m tcode1_i inj1_c rstn_i VDDD VSS sg13g2_mux2_1
xminj2 inj2_m tcode2_i inj2_c rstn_i VDDD VSS sg13g2_mux2_1
xminj3 inj3_m tcode3_i inj3_c rstn_i VDDD VSS sg13g2_mux2_1

* LEVEL SHIFTERS
xdintegrate integrate_b integrate_c VDDD VSS sg13g2_buf_2
xlintegrate integrate_b rstb rst VDDA VDDD VSS elb_level_up
xdhold hold_b hold_c VDDD VSS sg13g2_buf_2
xlhold hold_b shb_h sh_h VDDA VDDD VSS elb_level_up
xdbin0 bin0_b bin0_c VDDD VSS sg13g2_buf_2
xlbin0 bin0_b d0_h d0_nc VDDA VDDD VSS elb_level_up
xdbin1 bin1_b bin1_c VDDD VSS sg13g2_buf_2
xlbin1 bin1_b d1_h d1_nc VDDA VDDD VSS elb_level_up
xdbin2 bin2_b bin2_c VDDD VSS sg13g2_buf_2
xlbin2 bin2_b d2_h d2_nc VDDA VDDD VSS elb_level_up
xdbin3 bin3_b bin3_c VDDD VSS sg13g2_buf_2
xlbin3 bin3_b d3_h d3_nc VDDA VDDD VSS elb_level_up
xdbin4 bin4_b bin4_c VDDD VSS sg13g2_buf_2
xlbin4 bin4_b d4_h d4_nc VDDA VDDD VSS elb_level_up
xdth1 th1_b th1_c VDDD VSS sg13g2_buf_2
xlth1 th1_b t1_h t1_nc VDDA VDDD VSS elb_level_up
xdth2 th2_b th2_c VDDD VSS sg13g2_buf_2
xlth2 th2_b t2_h t2_nc VDDA VDDD VSS elb_level_up
xdth3 th3_b th3_c VDDD VSS sg13g2_buf_2
xlth3 th3_b t3_h t3_nc VDDA VDDD VSS elb_level_up
xdth4 th4_b th4_c VDDD VSS sg13g2_buf_2
xlth4 th4_b t4_h t4_nc VDDA VDDD VSS elb_level_up
xdth5 th5_b th5_c VDDD VSS sg13g2_buf_2
xlth5 th5_b t5_h t5_nc VDDA VDDD VSS elb_level_up
xdth6 th6_b th6_c VDDD VSS sg13g2_buf_2
xlth6 th6_b t6_h t6_nc VDDA VDDD VSS elb_level_up
xdth7 th7_b th7_c VDDD VSS sg13g2_buf_2
xlth7 th7_b t7_h t7_nc VDDA VDDD VSS elb_level_up
xdinj_en inj_en_b inj_en_m VDDD VSS sg13g2_buf_2
xlinj_en inj_en_b inj_en_h inj_en_nc VDDA VDDD VSS elb_level_up
xdinj0 inj0_b inj0_m VDDD VSS sg13g2_buf_2
xlinj0 inj0_b inj0_h inj0_nc VDDA VDDD VSS elb_level_up
xdinj1 inj1_b inj1_m VDDD VSS sg13g2_buf_2
xlinj1 inj1_b inj1_h inj1_nc VDDA VDDD VSS elb_level_up
xdinj2 inj2_b inj2_m VDDD VSS sg13g2_buf_2
xlinj2 inj2_b inj2_h inj2_nc VDDA VDDD VSS elb_level_up
xdinj3 inj3_b inj3_m VDDD VSS sg13g2_buf_2
xlinj3 inj3_b inj3_h inj3_nc VDDA VDDD VSS elb_level_up

.ends elb_top
