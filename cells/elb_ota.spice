.subckt elb_ota INP INN OUT IB VREF VDDA VSS

* BIAS
xref IB IB VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1          ; diode for the 1 uA from elb_bias
xtail tail IB VDDA VDDA sg13_hv_pmos w=8u l=4u ng=2       ; 2 uA tail, two unit fingers
xfeedn cn IB VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1        ; 1 uA into the NMOS stack
xstack2 cn cn bn VSS sg13_hv_nmos w=8u l=4u ng=1          ; cascode gate, one Vgs above bn
xstack1 bn bn VSS VSS sg13_hv_nmos w=8u l=4u ng=1         ; NMOS unit diode
xsinkp cp bn VSS VSS sg13_hv_nmos w=8u l=4u ng=1          ; 1 uA for the PMOS cascode gate
xdiodep cp cp VDDA VDDA sg13_hv_pmos w=1u l=6u ng=1       ; strong inversion, leaves about 0.4 V across the top mirror

* INPUT PAIR
xina fa INP tail tail sg13_hv_pmos w=24u l=2u ng=4        ; weak inversion for gm, area for matching
xinb fb INN tail tail sg13_hv_pmos w=24u l=2u ng=4

* FOLDED CASCODE
xsinka fa bn VSS VSS sg13_hv_nmos w=16u l=4u ng=2         ; 2 uA, two unit fingers
xsinkb fb bn VSS VSS sg13_hv_nmos w=16u l=4u ng=2
xcasa xa cn fa VSS sg13_hv_nmos w=8u l=4u ng=1            ; matches xstack2, so fa sits at bn
xcasb xb cn fb VSS sg13_hv_nmos w=8u l=4u ng=1
xtopa pa xb VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1         ; unit mirror, diode side on xb
xtopb pb xb VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1
xtopca xa cp pa VDDA sg13_hv_pmos w=4u l=1u ng=1
xtopcb xb cp pb VDDA sg13_hv_pmos w=4u l=1u ng=1

* OUTPUT STAGE
xdrive OUT xa VDDA VDDA sg13_hv_pmos w=12u l=4u ng=3      ; three top units, so 3 uA at balance
xsink OUT bn VSS VSS sg13_hv_nmos w=24u l=4u ng=3         ; wide for a low Vdsat at the 0.2 V floor

* COMPENSATION
xzero xa cz VSS rppd w=0.5u l=115u                        ; about 60 kOhm, moves the zero into the left half plane
xmiller cz OUT cap_cmim w=36.5u l=36.5u                   ; 2.0 pF, sets GBW near 1.3 MHz

* START-UP
* Until the bias is up and VREF has passed about 0.6 V, HOLD keeps the output at VSS and the first stage's output
* at VDDA, and ties WE to VSET. An output that rose with the supply let M1 pass VRST's charge onto the electrode,
* and the conveyor cannot take that charge back. Through the switch the double layer charges towards VSET and
* never past it. VREF and VRREF come from the same DAC current, so by then VRST gives M1 a drain voltage.
xload hold VSS VDDA VDDA sg13_hv_pmos w=0.15u l=20u          ; about 0.9 uA
xsense hold VREF mid VSS sg13_hv_nmos w=2u l=1u              ; outsinks the load from about 0.6 V
xready mid bn VSS VSS sg13_hv_nmos w=16u l=4u ng=2           ; two bias units, so the bias must be half up
xrunp run hold VDDA VDDA sg13_hv_pmos w=1u l=0.4u
xrunn run hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xclampo OUT hold VSS VSS sg13_hv_nmos w=1u l=0.45u
xclampa xa run VDDA VDDA sg13_hv_pmos w=1u l=0.4u
xcharge INN hold INP VSS sg13_hv_nmos w=2u l=0.45u           ; a few kOhm beside the 60 kOhm of VSET's source and the cell

.ends elb_ota
