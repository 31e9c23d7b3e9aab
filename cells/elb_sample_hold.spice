.subckt elb_sample_hold VIN VOUT SH SHB VDDA VSS

* TRANSMISSION GATE
XNSW VIN SH VOUT VSS sg13_hv_nmos w=0.6u l=0.45u       ; near minimum to keep channel charge small
XPSW VIN SHB VOUT VDDA sg13_hv_pmos w=0.6u l=0.4u      ; same width, so its charge offsets that of XNSW

* DUMMIES
* Half-width devices on VOUT switch in antiphase and take back the channel charge that the main pair releases.
XNDM VOUT SHB VOUT VSS sg13_hv_nmos w=0.3u l=0.45u     ; half of XNSW
XPDM VOUT SH VOUT VDDA sg13_hv_pmos w=0.3u l=0.4u      ; half of XPSW

* HOLD CAPACITOR
XCH VOUT VSS cap_cmim w=20u l=20u                      ; 0.6 pF, small enough that a full-scale step tracks inside 1 us

.ends elb_sample_hold
