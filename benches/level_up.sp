elb_level_up delay and static current

* SUPPLIES
vdda vdda 0 {vdd}
vdrv vdrv 0 {vddd}

* INPUTS FROM A KIT BUFFER AND INVERTER
vstim stim 0 pulse(0 {vddd} 5n 100p 100p 10n 40n)
xdrive in stim vdrv 0 sg13g2_buf_2
xdriveb inb stim vdrv 0 sg13g2_inv_2

* DEVICE UNDER TEST
xdut in inb out outb vdda 0 elb_level_up
cout out 0 50f
coutb outb 0 50f

.control
save v(in) v(out) v(outb) v(vdda) v(vdrv) i(vdda)
tran 5p 40n
let half_a = 0.5 * v(vdda)[0]
let half_d = 0.5 * v(vdrv)[0]

* DELAYS
meas tran out_rise_s trig v(in) val=$&half_d rise=1 targ v(out) val=$&half_a rise=1
meas tran out_fall_s trig v(in) val=$&half_d fall=1 targ v(out) val=$&half_a fall=1
meas tran outb_fall_s trig v(in) val=$&half_d rise=1 targ v(outb) val=$&half_a fall=1
meas tran outb_rise_s trig v(in) val=$&half_d fall=1 targ v(outb) val=$&half_a rise=1
let out_rise_ns = out_rise_s * 1e9
let out_fall_ns = out_fall_s * 1e9
let outb_rise_ns = outb_rise_s * 1e9
let outb_fall_ns = outb_fall_s * 1e9
let delay_ns = max(max(out_rise_ns, out_fall_ns), max(outb_rise_ns, outb_fall_ns))
print out_rise_ns out_fall_ns outb_rise_ns outb_fall_ns delay_ns

* STATIC CURRENT
meas tran vdda_high_a avg i(vdda) from=12n to=15n
meas tran vdda_low_a avg i(vdda) from=32n to=40n
let static_na = max(abs(vdda_high_a), abs(vdda_low_a)) * 1e9
print static_na
.endc

.end
