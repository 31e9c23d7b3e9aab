Sample-and-hold pedestal and droop

.param vlevel=1.0
.param lsb=3.627m
.param hi={vdd}

* SUPPLY
VDDA vdda 0 {vdd}

* INPUT
* The DAC is seen through its 123 kOhm rppd load and about 0.3 pF. It moves by 1 LSB during the hold, as in a frame.
VIN vsrc 0 pwl(0 {vlevel} 1.2u {vlevel} 1.201u {vlevel+lsb})
RDAC vsrc vin 123k
CDAC vin 0 0.3p

* PHASES
* Track until 1 us, then hold. The level shifter's outputs reach the pins through about 2 kOhm.
VSH shs 0 pwl(0 {hi} 1u {hi} 1.0005u 0)
VSHB shbs 0 pwl(0 0 1u 0 1.0005u {hi})
RSH shs sh 2k
RSHB shbs shb 2k

* DEVICE UNDER TEST
XSH vin vout sh shb vdda 0 elb_sample_hold
CPRE vout 0 20f

.control
save vout
tran 0.1n 2.1u
meas tran vtrack_lo find v(vout) at=0.99u
meas tran vheld_lo find v(vout) at=1.05u
meas tran vend_lo find v(vout) at=2.05u
let ped_lo = (vheld_lo - vtrack_lo) * 1e3
let droop_lo = (vend_lo - vheld_lo) * 1e3
set ped_lo = "$&ped_lo"
set droop_lo = "$&droop_lo"
alterparam vlevel = 1.925
reset
save vout
tran 0.1n 2.1u
meas tran vtrack_hi find v(vout) at=0.99u
meas tran vheld_hi find v(vout) at=1.05u
meas tran vend_hi find v(vout) at=2.05u

let ped_lo = $ped_lo
let ped_hi = (vheld_hi - vtrack_hi) * 1e3
let droop_lo = $droop_lo
let droop_hi = (vend_hi - vheld_hi) * 1e3
let ped = 0.5 * (abs(ped_lo) + abs(ped_hi) + abs(abs(ped_lo) - abs(ped_hi)))
let droop = 0.5 * (abs(droop_lo) + abs(droop_hi) + abs(abs(droop_lo) - abs(droop_hi)))
echo "pedestal_lo_mv = $&ped_lo"
echo "pedestal_hi_mv = $&ped_hi"
echo "droop_lo_mv = $&droop_lo"
echo "droop_hi_mv = $&droop_hi"
echo "pedestal_mv = $&ped"
echo "droop_mv = $&droop"
.endc

.end
