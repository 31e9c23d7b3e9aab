.subckt elb_frontend VSET WE VRST VREF RST RSTB CLK EN CMP IB_OTA IB_CMP VDDA VDDD VSS

* CONVEYOR
xota VSET WE gate IB_OTA VDDA VSS elb_ota
xm1 vint gate WE VSS sg13_hv_nmos w=40u l=2u ng=4         ; weak inversion up to 600 nA, long for gm*ro

* INTEGRATOR
xcint vint VSS cap_cmim w=10.7u l=10.7u                     ; 174 fF, junctions and the comparator make up 200 fF

* RESET
xreset vint RSTB VRST VDDA sg13_hv_pmos w=1u l=0.4u       ; 200 fF back to VRST well within 100 ns
xdummy vint RST vint VDDA sg13_hv_pmos w=0.55u l=0.4u     ; 10% over half size, release pedestal within 0.2 mV at every corner

* DAMPING
xdampr WE damp VSS rppd w=0.5u l=192u                     ; 100 kOhm
xdampc damp VSS cap_cmim w=115u l=115u                    ; 20 pF, zero near 80 kHz

* COMPARATOR
xcmp VREF vint CLK EN CMP IB_CMP VDDA VDDD VSS elb_comparator

.ends elb_frontend
