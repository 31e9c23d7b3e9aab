.subckt elb_reset_buffer VIN VOUT IB VDDA VSS

* BIAS
XMPB IB IB VDDA VDDA sg13_hv_pmos w=4u l=4u            ; takes the 1 uA from elb_bias about 1 V below VDDA
XMPM NBIAS IB VDDA VDDA sg13_hv_pmos w=4u l=4u         ; 1:1 copy for the NMOS reference
XMNB NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=4u        ; NMOS reference, 1 uA

* INPUT STAGE
XMNT TAIL NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=2    ; 2 uA tail
XMN1 NMIR VOUT TAIL VSS sg13_hv_nmos w=16u l=2u ng=2   ; weak inversion for gm, 32 um2 for offset
XMN2 OUT1 VIN TAIL VSS sg13_hv_nmos w=16u l=2u ng=2    ; pair of XMN1
XMP3 NMIR NMIR VDDA VDDA sg13_hv_pmos w=16u l=2u ng=2  ; mirror load, same density as XMP6
XMP4 OUT1 NMIR VDDA VDDA sg13_hv_pmos w=16u l=2u ng=2  ; pair of XMP3

* OUTPUT STAGE
* The PMOS sources the integrator recharge, and the Miller capacitor raises its drive during the dip.
XMP6 VOUT OUT1 VDDA VDDA sg13_hv_pmos w=48u l=2u ng=6  ; 3x XMP3, 3 uA in weak inversion
XMN7 VOUT NBIAS VSS VSS sg13_hv_nmos w=6u l=4u ng=3    ; 3x XMNB, 3 uA sink

* COMPENSATION
XRZ OUT1 NZERO VSS rhigh w=0.5u l=12.3u                ; about 40 kOhm, zero moved into the left half plane
XCC NZERO VOUT cap_cmim w=36.4u l=36.4u                ; 2 pF Miller capacitor
XCDEC VOUT VSS cap_cmim w=36.4u l=36.4u                ; 2 pF decoupling takes the recharge charge

.ends elb_reset_buffer
