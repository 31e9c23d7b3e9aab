.subckt elb_reset_buffer VIN VOUT IB VDDA VSS

* BIAS
XMPB IB IB VDDA VDDA sg13_hv_pmos w=4u l=4u            ; takes the 1 uA from elb_bias about 1 V below VDDA
XMPM NBIAS IB VDDA VDDA sg13_hv_pmos w=2u l=4u         ; half copy, 0.5 uA for the NMOS reference
XMNB NBIAS NBIAS VSS VSS sg13_hv_nmos w=1u l=4u        ; NMOS reference, 0.5 uA in one 1 um unit

* INPUT STAGE
* The offset moves the window at the top of the reference directly, so the pair is 768 um2 a side and the
* mirror is long and weak. The mirror no longer matches the density of XMP6, which leaves about 0.4 mV of
* systematic offset from the unequal drain voltages.
XMNT TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=2    ; 1 uA tail, two units
XMN1 NMIR VOUT TAIL VSS sg13_hv_nmos w=96u l=8u ng=12  ; 768 um2 for 0.36 mV of sigma, still in weak inversion
XMN2 OUT1 VIN TAIL VSS sg13_hv_nmos w=96u l=8u ng=12   ; pair of XMN1
XMP3 NMIR NMIR VDDA VDDA sg13_hv_pmos w=8u l=16u       ; low gm against the pair's keeps its offset share small
XMP4 OUT1 NMIR VDDA VDDA sg13_hv_pmos w=8u l=16u       ; pair of XMP3

* OUTPUT STAGE
* The PMOS sources the integrator recharge, and the Miller capacitor raises its drive during the dip.
XMP6 VOUT OUT1 VDDA VDDA sg13_hv_pmos w=48u l=2u ng=6  ; short and wide for gm, 1.5 uA set by XMN7
XMN7 VOUT NBIAS VSS VSS sg13_hv_nmos w=3u l=4u ng=3    ; three units, 1.5 uA sink

* COMPENSATION
XRZ OUT1 NZERO VSS rhigh w=0.5u l=20u                  ; about 65 kOhm, zero below crossover for the slow mirror pole
XCC NZERO VOUT cap_cmim w=51.6u l=51.6u                ; 4 pF keeps crossover near 1 MHz with the large pair
XCDEC VOUT VSS cap_cmim w=36.4u l=36.4u                ; 2 pF decoupling takes the recharge charge

.ends elb_reset_buffer
