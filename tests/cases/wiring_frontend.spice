* elb_frontend, extracted by Magic (synthetic case for the wiring bench)
.subckt elb_frontend VREF vint VDDA VSS
X0 xcmp_follow_p VREF VSS xcmp_follow_p sg13_hv_pmos w=8u l=3u
Cw0 xcmp_follow_p VSS 30e-15
Cw1 xcmp_follow_p VDDA 10e-15
Cw2 xcmp_follow_n VSS 20e-15
Cw3 VDDA xcmp_follow_n 1e-15
Cw4 xcmp_pre_p VSS 10f
Cw5 xcmp_pre_n VSS 10.2f
Cw6 xcmp_latch_p xcmp_latch_n 2e-15
Cw7 xcmp_latch_p VSS 8e-15
Cw8 xcmp_latch_n VSS 8e-15
Cw9 xcmp_reset_gate VSS 5e-15
Cw10 xcmp_shift_a VSS 3e-15
Cw11 xcmp_shift_b VSS 3e-15
Cw12 xcmp_clk_d VSS 4e-15
Cw13 xcmp_clk_nd VSS 4e-15
Cw14 xcmp_set VSS 2e-15
Cw15 xcmp_set_b VSS 2e-15
Cw16 xcmp_arm_tail VSS 1e-15
Cw17 xcmp_arm_foot VSS 1e-15
Cw18 xcmp_arm_x_p VSS 1e-15
Cw19 xcmp_arm_x_n VSS 1e-15
Cw20 vint VSS 40e-15
.ends elb_frontend
