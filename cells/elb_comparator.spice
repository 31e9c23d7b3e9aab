.subckt elb_comparator INP INN CLK EN OUT IB VDDA VDDD VSS

* BIAS
xbias_diode IB IB VDDA VDDA sg13_hv_pmos w=4u l=2u     ; takes the 1 uA that elb_bias sinks
xfollow_src_p follow_p IB VDDA VDDA sg13_hv_pmos w=8.4u l=6u ng=2     ; 0.7 uA, 50 um2 so its mismatch stays small
xfollow_src_n follow_n IB VDDA VDDA sg13_hv_pmos w=8.4u l=6u ng=2     ; matches xfollow_src_p
xtail_ref_src nbias IB VDDA VDDA sg13_hv_pmos w=1u l=2u     ; 0.25 uA to save current
xtail_ref nbias nbias VSS VSS sg13_hv_nmos w=1u l=4u     ; long for mirror accuracy
xtail tail nbias VSS VSS sg13_hv_nmos w=15u l=4u ng=2     ; 3.75 uA preamplifier tail, so that the loads can be 40% lower
xtail_cap tail VSS cap_cmim w=20u l=20u     ; 600 fF holds the tail against the latch's kick, which the pair's gates pass on to INN

* INPUT FOLLOWERS
* Each PMOS follower sits in its own n-well tied to its source, so the layout
* needs two separate wells. The gate charge then barely moves with the input,
* which keeps the load and the kickback on INN small.
xfollow_p VSS INP follow_p follow_p sg13_hv_pmos w=32u l=3u ng=4     ; 96 um2 for 0.65 mV pair sigma
xfollow_n VSS INN follow_n follow_n sg13_hv_pmos w=32u l=3u ng=4     ; matches xfollow_p

* PREAMPLIFIER
* The cascode gates sit on VDDA. The followers lift the inputs by only about
* 0.7 V, which leaves room for the pair and cascode up to 1.925 V at VDDA 3.0 V.
xpair_p casc_p follow_p tail VSS sg13_hv_nmos w=32u l=2.5u ng=4     ; 80 um2 for 1.1 mV pair sigma
xpair_n casc_n follow_n tail VSS sg13_hv_nmos w=32u l=2.5u ng=4     ; matches xpair_p
xcasc_p pre_p VDDA casc_p VSS sg13_hv_nmos w=10u l=1.5u ng=2     ; long for isolation from latch kicks
xcasc_n pre_n VDDA casc_n VSS sg13_hv_nmos w=10u l=1.5u ng=2     ; matches xcasc_p
xload_p VDDA pre_p VSS rhigh w=0.5u l=76.5u     ; 230 kOhm, gain near 9.6; its RC spread over the rhigh corners dominates the lag, and the shielded follower outputs added 0.15 clock at every corner
xload_n VDDA pre_n VSS rhigh w=0.5u l=76.5u     ; matches xload_p

* CLOCK GATING ON VDDD
* CLK drives the foot of the NAND stack, the usual place for the late input. With EN
* at the foot, whole-channel runs stopped on the middle node with a time step too small.
xgate_pa clk_nd CLK VDDD VDDD sg13_hv_pmos w=4u l=0.4u ng=2     ; thick oxide at 1.08 V needs the width
xgate_pb clk_nd EN VDDD VDDD sg13_hv_pmos w=4u l=0.4u ng=2     ; as xgate_pa
xgate_na clk_nd EN gate_mid VSS sg13_hv_nmos w=4u l=0.45u ng=2     ; stacked pair, doubled; EN on top
xgate_nb gate_mid CLK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2     ; CLK at the foot, see above
xgate_ip clk_d clk_nd VDDD VDDD sg13_hv_pmos w=6u l=0.4u ng=2     ; fast rising edge starts the decision
xgate_in clk_d clk_nd VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2     ; drives the shifter and the foot

* CLOCK LEVEL SHIFT
* The pull-downs win against the long PMOS even with VDDD at 1.08 V. The driver
* pull-down is weak on purpose: reset_gate may fall late, because the foot has
* already stopped the latch by then, and the crowbar current stays small.
xshift_na shift_a clk_d VSS VSS sg13_hv_nmos w=3u l=0.45u     ; beats xshift_pa at VDDD 1.08 V with 10 fF of wiring on each side
xshift_nb shift_b clk_nd VSS VSS sg13_hv_nmos w=2u l=0.45u     ; beats xshift_pb in the same ratio
xshift_pa shift_a shift_b VDDA VDDA sg13_hv_pmos w=0.45u l=1.2u     ; its rise ends the evaluation, so half again wider
xshift_pb shift_b shift_a VDDA VDDA sg13_hv_pmos w=0.3u l=1.2u     ; weak, small node charge
xdrive_p reset_gate shift_a VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u     ; about 6 fF in 0.2 ns
xdrive_n reset_gate shift_a VSS VSS sg13_hv_nmos w=0.3u l=1u     ; weak, see above

* STRONGARM LATCH
* The tail conducts only once reset_gate has turned the precharge off, and the
* foot stops it as soon as the clock falls. The side that held its latch node
* recharges its inner node only once the other latch node is back up, so a short
* precharge leans each decision towards the opposite of the last one; at the slow
* corner reset_gate is low for only 2.6 ns, hence the wider precharge devices.
xarm_tail arm_tail reset_gate arm_foot VSS sg13_hv_nmos w=0.8u l=0.45u     ; small gate load on reset_gate
xarm_foot arm_foot clk_d VSS VSS sg13_hv_nmos w=1.5u l=0.45u     ; VDDD gate, keeps the stack fast
xarm_in_p arm_x_p pre_p arm_tail VSS sg13_hv_nmos w=1.5u l=1u     ; 1.5 um2, offset divided by the preamplifier gain
xarm_in_n arm_x_n pre_n arm_tail VSS sg13_hv_nmos w=1.5u l=1u     ; matches xarm_in_p
xarm_cn_p latch_p latch_n arm_x_p VSS sg13_hv_nmos w=0.6u l=0.45u     ; small, keeps node charge low
xarm_cn_n latch_n latch_p arm_x_n VSS sg13_hv_nmos w=0.6u l=0.45u     ; matches xarm_cn_p
xarm_cp_p latch_p latch_n VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u     ; minimum, only restores the winner
xarm_cp_n latch_n latch_p VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u     ; matches xarm_cp_p
xarm_pre_p latch_p reset_gate VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u     ; twice the minimum for the 2.6 ns precharge at slow, see above
xarm_pre_n latch_n reset_gate VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u     ; matches xarm_pre_p

* LATCH BUFFERS
* Equal loads on both latch nodes whatever the state of the SR latch, which
* would otherwise bias the decision towards the previous one.
xbuf_pp set_b latch_p VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u     ; minimum load on latch_p
xbuf_pn set_b latch_p VSS VSS sg13_hv_nmos w=0.3u l=0.45u     ; minimum
xbuf_np set latch_n VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u     ; matches xbuf_pp
xbuf_nn set latch_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u     ; matches xbuf_pn

* SR LATCH
xsr_qp1 sr_q_mid set_b VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u     ; NOR stack, small input load
xsr_qp2 hold hold_b sr_q_mid VDDA sg13_hv_pmos w=0.5u l=0.4u     ; as xsr_qp1
xsr_qn1 hold set_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u     ; flips the latch within the half period
xsr_qn2 hold hold_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u     ; as xsr_qn1
xsr_bp1 sr_b_mid set VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u     ; mirror of the hold side
xsr_bp2 hold_b hold sr_b_mid VDDA sg13_hv_pmos w=0.5u l=0.4u     ; mirror of the hold side
xsr_bn1 hold_b set VSS VSS sg13_hv_nmos w=0.5u l=0.45u     ; mirror of the hold side
xsr_bn2 hold_b hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u     ; mirror of the hold side

* OUTPUT ON VDDD
xout_p OUT hold_b VDDD VDDD sg13_hv_pmos w=2u l=0.4u     ; one cell input at VDDD 1.08 V; a VDDA gate holds it off
xout_n OUT hold_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u     ; full VDDA gate drive

.ends elb_comparator
