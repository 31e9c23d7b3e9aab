.subckt elb_bias IBIAS IB_OTA IB_CMP IB_RST IB_DAC IB_INJ VDDA VSS

* INPUT DIODES
XMCIN IBIAS IBIAS NGATE VSS sg13_hv_nmos w=4u l=2u ng=1      ; wide and short cascode keeps the IBIAS pin low
XMIN NGATE NGATE VSS VSS sg13_hv_nmos w=4u l=20u ng=2        ; 80 um2 so every copy matches to about 0.6%

* OUTPUT MIRRORS
XMOTA NOTA NGATE VSS VSS sg13_hv_nmos w=4u l=20u ng=2        ; 1:1 with XMIN
XCOTA IB_OTA IBIAS NOTA VSS sg13_hv_nmos w=4u l=2u ng=1      ; cascode, same as XMCIN
XMCMP NCMP NGATE VSS VSS sg13_hv_nmos w=4u l=20u ng=2        ; 1:1 with XMIN
XCCMP IB_CMP IBIAS NCMP VSS sg13_hv_nmos w=4u l=2u ng=1      ; cascode, same as XMCIN
XMRST NRST NGATE VSS VSS sg13_hv_nmos w=4u l=20u ng=2        ; 1:1 with XMIN
XCRST IB_RST IBIAS NRST VSS sg13_hv_nmos w=4u l=2u ng=1      ; cascode, same as XMCIN
XMDAC NDAC NGATE VSS VSS sg13_hv_nmos w=4u l=20u ng=2        ; 1:1 with XMIN
XCDAC IB_DAC IBIAS NDAC VSS sg13_hv_nmos w=4u l=2u ng=1      ; cascode, same as XMCIN
XMINJ NINJ NGATE VSS VSS sg13_hv_nmos w=4u l=20u ng=2        ; 1:1 with XMIN
XCINJ IB_INJ IBIAS NINJ VSS sg13_hv_nmos w=4u l=2u ng=1      ; cascode, same as XMCIN

.ends elb_bias
