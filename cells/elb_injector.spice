.subckt elb_injector OUT EN ENB C0 C1 C2 C3 IB VDDA VSS

* PMOS REFERENCE
XMPD PGATE PGATE VDDA VDDA sg13_hv_pmos w=20u l=40u ng=25  ; takes the 1 uA from elb_bias, 800 um2 for matching
XSPD PGATE ENB IB VDDA sg13_hv_pmos w=2u l=0.4u            ; opens the IB path when EN is low
XPUP PGATE EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u         ; parks PGATE at VDDA when EN is low
XMPR NREF PGATE VDDA VDDA sg13_hv_pmos w=1.6u l=40u ng=2   ; 2 of the 25 fingers of XMPD, 80 nA

* NMOS REFERENCE
XMNR NREF NREF VSS VSS sg13_hv_nmos w=2u l=40u ng=2        ; two units of 1u/40u, 80 nA
XPDN NREF ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u          ; parks NREF at VSS when EN is low

* SINKS
XMS0 NS0 NREF VSS VSS sg13_hv_nmos w=1u l=40u ng=1         ; 1 unit, 40 nA
XMS1 NS1 NREF VSS VSS sg13_hv_nmos w=2u l=40u ng=2         ; 2 units, 80 nA
XMS2 NS2 NREF VSS VSS sg13_hv_nmos w=4u l=40u ng=4         ; 4 units, 160 nA
XMS3 NS3 NREF VSS VSS sg13_hv_nmos w=8u l=40u ng=8         ; 8 units, 320 nA

* BIT SWITCHES
XSB0 NSUM C0 NS0 VSS sg13_hv_nmos w=0.5u l=0.45u           ; minimum, gate driven to VDDA
XSB1 NSUM C1 NS1 VSS sg13_hv_nmos w=0.5u l=0.45u           ; minimum, gate driven to VDDA
XSB2 NSUM C2 NS2 VSS sg13_hv_nmos w=0.5u l=0.45u           ; minimum, gate driven to VDDA
XSB3 NSUM C3 NS3 VSS sg13_hv_nmos w=0.5u l=0.45u           ; minimum, about 1 mV drop at 320 nA

* OUTPUT SWITCH
* With EN low, NSUM is pulled to VDDA, so the off switch sees its gate below both terminals.
XSEN OUT EN NSUM VSS sg13_hv_nmos w=0.5u l=0.45u           ; the only junction on OUT, kept small for leakage
XPSUM NSUM EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u         ; parks NSUM at VDDA when EN is low

.ends elb_injector
