Sample-and-hold pedestal and droop at the DAC's own levels

.param hi={vdd}
.param lo={vddd}
.param top=0
.param tr=100p

* SUPPLY AND BIAS
VDDA vdda 0 {vdd}
IBIAS vdda ibias 1u
XBIAS ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
ROTA vdda ib_ota 1meg
RCMP vdda ib_cmp 1meg
RRST vdda ib_rst 1meg
RINJ vdda ib_inj 1meg

* CODE
* The DAC holds code 0 (top = 0) or code 255 (top = 1). Bit D0 flips at 1.2 us, during the hold, so VDAC
* moves by 1 LSB behind the open switch as in a frame. Each bit arrives as two VDDD phases through 1 kOhm.
VHIGH high 0 {lo*top}
VLOW low 0 {lo*(1-top)}
VB0 b0 0 pwl(0 {lo*top} 1.2u {lo*top} {1.2u+tr} {lo*(1-top)})
VB0N b0n 0 pwl(0 {lo*(1-top)} 1.2u {lo*(1-top)} {1.2u+tr} {lo*top})
RB0 b0 d0 1k
RB0N b0n d0n 1k
RHIGH high dh 1k
RLOW low dl 1k

* PHASES
* Track until 1 us, then hold. The level shifter's outputs reach the pins through about 2 kOhm.
VSH shs 0 pwl(0 {hi} 1u {hi} 1.0005u 0)
VSHB shbs 0 pwl(0 0 1u 0 1.0005u {hi})
RSH shs sh 2k
RSHB shbs shb 2k

* DEVICES UNDER TEST
XDAC d0 dh dh dh dh dh dh dh dh dh dh dh d0n dl dl dl dl dl dl dl dl dl dl dl vdac vrref ib_dac vdda 0 elb_dac
XSH vdac vout sh shb vdda 0 elb_sample_hold
CW_VDAC vdac 0 10f
CW_VREF vout 0 10f
CPRE vout 0 20f

.control
option noopiter

* LEVELS
op
let v0 = v(vdac)
set v0 = "$&v0"
alterparam top = 1
reset
op
let vtop = v(vdac)
set vtop = "$&vtop"
echo "v0_v = $v0"
echo "top_v = $vtop"

* AT V0
alterparam top = 0
reset
save vout
tran 0.1n 2.1u
meas tran vtrack_lo find v(vout) at=0.99u
meas tran vheld_lo find v(vout) at=1.05u
meas tran vend_lo find v(vout) at=2.05u
let ped_lo = (vheld_lo - vtrack_lo) * 1e3
let droop_lo = (vend_lo - vheld_lo) * 1e3
set ped_lo = "$&ped_lo"
set droop_lo = "$&droop_lo"

* AT THE TOP LEVEL
alterparam top = 1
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
