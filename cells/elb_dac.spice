.subckt elb_dac D0 D1 D2 D3 D4 T1 T2 T3 T4 T5 T6 T7 D0B D1B D2B D3B D4B T1B T2B T3B T4B T5B T6B T7B VDAC VRREF IB VDDA VSS

* REFERENCE BRANCH
XMREF NREF IB VDDA VDDA sg13_hv_pmos w=17u l=20u ng=34          ; 34 units of 0.5u/20u carry the 1 uA of IB
XCREF IB VCAS NREF VDDA sg13_hv_pmos w=17u l=2u ng=34           ; cascode, same density as the output cascodes

* CASCODE BIAS
* VCAS gets its own branch and 4 pF. The cascode drains kick it at every code step, and a kick that reached the
* IB diode took microseconds to leave the large gate area of the sources. The capacitor goes to VSS, because
* to VDDA it held VCAS at the supply through power-up and cut off every cascode for 20 to 40 us.
XMCB NCB IB VDDA VDDA sg13_hv_pmos w=4u l=20u ng=8              ; 8 units, about 0.24 uA
XNCB NCB NCB VSS VSS sg13_hv_nmos w=1u l=10u                    ; NMOS diode of the cascode bias
XNCS VCAS NCB VSS VSS sg13_hv_nmos w=1u l=10u                   ; 1:1 sink for XPCB
XPCB VCAS VCAS VDDA VDDA sg13_hv_pmos w=0.6u l=10u              ; narrow diode, leaves each source about 0.33 V of drain voltage
XCCAS VCAS VSS cap_cmim w=51.6u l=51.6u                         ; 4 pF holds VCAS during code steps

* START-UP
* The sources' gate area couples IB up with the supply, and the 1 uA from elb_bias alone took about 20 us to pull
* it down to the diode. XSTART does that while VCAS is still low, and stays off once VCAS is up.
XSTART VSS VCAS IB VDDA sg13_hv_pmos w=1u l=1u

* OFFSET SOURCE
* 265.6 units set V0 / LSB = 1.000 V / 3.765 mV. The 264 fingers are 0.8% wider than a unit, and the
* narrow-width effect takes 0.2% of that back, so the width was found by simulation and not by ratio.
XMOFF NOFF IB VDDA VDDA sg13_hv_pmos w=133.02u l=20u ng=264      ; 265.6 units
XCOFF VDAC VCAS NOFF VDDA sg13_hv_pmos w=133.02u l=2u ng=264     ; cascode, always steered to VDAC

* THERMOMETER SOURCES
XMT1 NT1 IB VDDA VDDA sg13_hv_pmos w=16u l=20u ng=32            ; 32 units
XCT1 XT1 VCAS NT1 VDDA sg13_hv_pmos w=16u l=2u ng=32           ; cascode
XMT2 NT2 IB VDDA VDDA sg13_hv_pmos w=16u l=20u ng=32            ; 32 units
XCT2 XT2 VCAS NT2 VDDA sg13_hv_pmos w=16u l=2u ng=32           ; cascode
XMT3 NT3 IB VDDA VDDA sg13_hv_pmos w=16u l=20u ng=32            ; 32 units
XCT3 XT3 VCAS NT3 VDDA sg13_hv_pmos w=16u l=2u ng=32           ; cascode
XMT4 NT4 IB VDDA VDDA sg13_hv_pmos w=16u l=20u ng=32            ; 32 units
XCT4 XT4 VCAS NT4 VDDA sg13_hv_pmos w=16u l=2u ng=32           ; cascode
XMT5 NT5 IB VDDA VDDA sg13_hv_pmos w=16u l=20u ng=32            ; 32 units
XCT5 XT5 VCAS NT5 VDDA sg13_hv_pmos w=16u l=2u ng=32           ; cascode
XMT6 NT6 IB VDDA VDDA sg13_hv_pmos w=16u l=20u ng=32            ; 32 units
XCT6 XT6 VCAS NT6 VDDA sg13_hv_pmos w=16u l=2u ng=32           ; cascode
XMT7 NT7 IB VDDA VDDA sg13_hv_pmos w=16u l=20u ng=32            ; 32 units
XCT7 XT7 VCAS NT7 VDDA sg13_hv_pmos w=16u l=2u ng=32           ; cascode

* BINARY SOURCES
XMD4 ND4 IB VDDA VDDA sg13_hv_pmos w=8u l=20u ng=16               ; 16 units
XCD4 XD4 VCAS ND4 VDDA sg13_hv_pmos w=8u l=2u ng=16               ; cascode
XMD3 ND3 IB VDDA VDDA sg13_hv_pmos w=4u l=20u ng=8                ; 8 units
XCD3 XD3 VCAS ND3 VDDA sg13_hv_pmos w=4u l=2u ng=8                ; cascode
XMD2 ND2 IB VDDA VDDA sg13_hv_pmos w=2u l=20u ng=4                ; 4 units
XCD2 XD2 VCAS ND2 VDDA sg13_hv_pmos w=2u l=2u ng=4                ; cascode
XMD1 ND1 IB VDDA VDDA sg13_hv_pmos w=1u l=20u ng=2                ; 2 units
XCD1 XD1 VCAS ND1 VDDA sg13_hv_pmos w=1u l=2u ng=2                ; cascode
XMD0 ND0 IB VDDA VDDA sg13_hv_pmos w=0.5u l=20u ng=1              ; 1 unit
XCD0 XD0 VCAS ND0 VDDA sg13_hv_pmos w=0.5u l=2u ng=1              ; cascode

* SWITCH DRIVERS
* Each bit arrives as two VDDD phases, and a cross-coupled pair on VDDA drives its switch gates. The gate that
* falls leads the one that rises, so a source always has a path and its cascode never collapses.
XLND0 GD0 D0 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2             ; a 1 pulls the output switch on, wins at VDDD 1.08 V
XLDD0 HD0 D0B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2            ; a 0 pulls the dump switch on
XLPD0 GD0 HD0 VDDA VDDA sg13_hv_pmos w=0.7u l=1u                  ; weak, loses the fight
XLQD0 HD0 GD0 VDDA VDDA sg13_hv_pmos w=0.7u l=1u                  ; matches XLPD0
XLND1 GD1 D1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDD1 HD1 D1B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPD1 GD1 HD1 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQD1 HD1 GD1 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLND2 GD2 D2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDD2 HD2 D2B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPD2 GD2 HD2 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQD2 HD2 GD2 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLND3 GD3 D3 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDD3 HD3 D3B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPD3 GD3 HD3 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQD3 HD3 GD3 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLND4 GD4 D4 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDD4 HD4 D4B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPD4 GD4 HD4 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQD4 HD4 GD4 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLNT1 GT1 T1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDT1 HT1 T1B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPT1 GT1 HT1 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQT1 HT1 GT1 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLNT2 GT2 T2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDT2 HT2 T2B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPT2 GT2 HT2 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQT2 HT2 GT2 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLNT3 GT3 T3 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDT3 HT3 T3B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPT3 GT3 HT3 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQT3 HT3 GT3 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLNT4 GT4 T4 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDT4 HT4 T4B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPT4 GT4 HT4 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQT4 HT4 GT4 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLNT5 GT5 T5 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDT5 HT5 T5B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPT5 GT5 HT5 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQT5 HT5 GT5 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLNT6 GT6 T6 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDT6 HT6 T6B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPT6 GT6 HT6 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQT6 HT6 GT6 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLNT7 GT7 T7 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLDT7 HT7 T7B VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XLPT7 GT7 HT7 VDDA VDDA sg13_hv_pmos w=0.7u l=1u
XLQT7 HT7 GT7 VDDA VDDA sg13_hv_pmos w=0.7u l=1u

* STEERING SWITCHES
* A bit at 1 turns on the switch to VDAC, a bit at 0 dumps the current to VSS.
XSO1 VDAC GT1 XT1 VDDA sg13_hv_pmos w=1u l=0.4u                   ; small, the cascode sets the output resistance
XSU1 VSS HT1 XT1 VDDA sg13_hv_pmos w=1u l=0.4u                     ; dump switch, same as the output switch
XSO2 VDAC GT2 XT2 VDDA sg13_hv_pmos w=1u l=0.4u                   ; small, the cascode sets the output resistance
XSU2 VSS HT2 XT2 VDDA sg13_hv_pmos w=1u l=0.4u                     ; dump switch, same as the output switch
XSO3 VDAC GT3 XT3 VDDA sg13_hv_pmos w=1u l=0.4u                   ; small, the cascode sets the output resistance
XSU3 VSS HT3 XT3 VDDA sg13_hv_pmos w=1u l=0.4u                     ; dump switch, same as the output switch
XSO4 VDAC GT4 XT4 VDDA sg13_hv_pmos w=1u l=0.4u                   ; small, the cascode sets the output resistance
XSU4 VSS HT4 XT4 VDDA sg13_hv_pmos w=1u l=0.4u                     ; dump switch, same as the output switch
XSO5 VDAC GT5 XT5 VDDA sg13_hv_pmos w=1u l=0.4u                   ; small, the cascode sets the output resistance
XSU5 VSS HT5 XT5 VDDA sg13_hv_pmos w=1u l=0.4u                     ; dump switch, same as the output switch
XSO6 VDAC GT6 XT6 VDDA sg13_hv_pmos w=1u l=0.4u                   ; small, the cascode sets the output resistance
XSU6 VSS HT6 XT6 VDDA sg13_hv_pmos w=1u l=0.4u                     ; dump switch, same as the output switch
XSO7 VDAC GT7 XT7 VDDA sg13_hv_pmos w=1u l=0.4u                   ; small, the cascode sets the output resistance
XSU7 VSS HT7 XT7 VDDA sg13_hv_pmos w=1u l=0.4u                     ; dump switch, same as the output switch
XSD4 VDAC GD4 XD4 VDDA sg13_hv_pmos w=0.5u l=0.4u                 ; half width for 16 units or less
XSV4 VSS HD4 XD4 VDDA sg13_hv_pmos w=0.5u l=0.4u                   ; dump switch, same as the output switch
XSD3 VDAC GD3 XD3 VDDA sg13_hv_pmos w=0.5u l=0.4u                 ; half width for 16 units or less
XSV3 VSS HD3 XD3 VDDA sg13_hv_pmos w=0.5u l=0.4u                   ; dump switch, same as the output switch
XSD2 VDAC GD2 XD2 VDDA sg13_hv_pmos w=0.5u l=0.4u                 ; half width for 16 units or less
XSV2 VSS HD2 XD2 VDDA sg13_hv_pmos w=0.5u l=0.4u                   ; dump switch, same as the output switch
XSD1 VDAC GD1 XD1 VDDA sg13_hv_pmos w=0.5u l=0.4u                 ; half width for 16 units or less
XSV1 VSS HD1 XD1 VDDA sg13_hv_pmos w=0.5u l=0.4u                   ; dump switch, same as the output switch
XSD0 VDAC GD0 XD0 VDDA sg13_hv_pmos w=0.5u l=0.4u                 ; half width for 16 units or less
XSV0 VSS HD0 XD0 VDDA sg13_hv_pmos w=0.5u l=0.4u                   ; dump switch, same as the output switch

* LOAD
* Four units in parallel make the load and two in series make VRREF, so VRREF / V0 = 2 rests on matching.
* Each unit is two halves, which keeps every piece inside the model's voltage range at full scale.
XRL1A VDAC NL1 VSS rppd w=0.5u l=503.85u                           ; half unit, about 256 kOhm
XRL1B NL1 VSS VSS rppd w=0.5u l=503.85u                            ; half unit
XRL2A VDAC NL2 VSS rppd w=0.5u l=503.85u                           ; half unit, about 256 kOhm
XRL2B NL2 VSS VSS rppd w=0.5u l=503.85u                            ; half unit
XRL3A VDAC NL3 VSS rppd w=0.5u l=503.85u                           ; half unit, about 256 kOhm
XRL3B NL3 VSS VSS rppd w=0.5u l=503.85u                            ; half unit
XRL4A VDAC NL4 VSS rppd w=0.5u l=503.85u                           ; half unit, about 256 kOhm
XRL4B NL4 VSS VSS rppd w=0.5u l=503.85u                            ; half unit

* VRREF COPY
XMREP NREP IB VDDA VDDA sg13_hv_pmos w=33.255u l=20u ng=66       ; a quarter of XMOFF, same fingers
XCREP VRREF VCAS NREP VDDA sg13_hv_pmos w=33.255u l=2u ng=66      ; cascode
XRR1A VRREF NR1 VSS rppd w=0.5u l=503.85u                          ; half unit
XRR1B NR1 NR2 VSS rppd w=0.5u l=503.85u                            ; half unit
XRR2A NR2 NR3 VSS rppd w=0.5u l=503.85u                            ; half unit
XRR2B NR3 VSS VSS rppd w=0.5u l=503.85u                            ; half unit

.ends elb_dac
