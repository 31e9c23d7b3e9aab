.subckt elb_frontend VSET WE VRST VREF RST RSTB CLK EN CMP IB_OTA IB_CMP VDDA VDDD VSS

* CONVEYOR
xota VSET WE gate IB_OTA VREF VDDA VSS elb_ota
xm1 vint gate WE VSS sg13_hv_nmos w=40u l=2u ng=4         ; weak inversion up to 600 nA, long for gm*ro

* INTEGRATOR
xcint vint VSS cap_cmim w=9.745u l=9.745u                     ; 144 fF, the extracted wiring and devices make up 200 fF on VINT

* RESET
xreset vint RSTB VRST VDDA sg13_hv_pmos w=1u l=0.4u       ; 200 fF back to VRST well within 100 ns
xdummy vint RST vint VDDA sg13_hv_pmos w=0.15u l=0.4u     ; minimum width, the switch alone leaves +0.05 to +1.3 mV

* DAMPING
xdampr WE damp VSS rppd w=0.5u l=192u                     ; 100 kOhm
* One MIM device may hold at most 5,625 um2 (MIM.g), so the 20 pF that puts the
* zero near 80 kHz is split into three equal squares.
xdampc1 damp VSS cap_cmim w=66.4u l=66.4u                 ; 6.6 pF, a third of 20 pF
xdampc2 damp VSS cap_cmim w=66.4u l=66.4u                 ; as xdampc1
xdampc3 damp VSS cap_cmim w=66.4u l=66.4u                 ; as xdampc1

* COMPARATOR
xcmp VREF vint CLK EN CMP IB_CMP VDDA VDDD VSS elb_comparator

.ends elb_frontend
