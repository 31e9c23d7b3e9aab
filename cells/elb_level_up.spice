.subckt elb_level_up IN INB OUT OUTB VDDA VSS

* CROSS-COUPLED SHIFTER
* The driver pair on VDDD gives both phases, so the cell has no inverter of its own there.
xpull_a xb IN VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2     ; beats the load at VDDD 1.08 V, VDDA 3.6 V
xpull_b x INB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2     ; matches xpull_a
xload_a xb x VDDA VDDA sg13_hv_pmos w=0.7u l=1u     ; weak enough to lose the fight
xload_b x xb VDDA VDDA sg13_hv_pmos w=0.7u l=1u     ; matches xload_a

* OUTPUT INVERTERS ON VDDA
xout_p OUT xb VDDA VDDA sg13_hv_pmos w=2u l=0.4u     ; 50 fF well inside 2 ns
xout_n OUT xb VSS VSS sg13_hv_nmos w=1u l=0.45u     ; 50 fF well inside 2 ns
xoutb_p OUTB x VDDA VDDA sg13_hv_pmos w=2u l=0.4u     ; matches xout_p
xoutb_n OUTB x VSS VSS sg13_hv_nmos w=1u l=0.45u     ; matches xout_n

.ends elb_level_up
