# Crossings of the ranges

Written by `make crossings` (tools/crossings.py), which runs each block's shortest bench once at the
crossings below and copies what `signoff sim` printed, failures too. The front end's benches simulate
its extracted layout, the other blocks their schematics, as each line says. These runs are outside CI.
`python3 -m tools.crossings doc/crossings.md --bench NAME` runs one bench again and replaces only its section.

| corner | conditions |
|---|---|
| slow_cold_high | ss, VDDA 3.6 V, 0 C, VDDD 1.32 V, slow passives |
| fast_hot_low | ff, VDDA 3.0 V, 70 C, VDDD 1.08 V, fast passives |
| slow_fast_passives | ss, VDDA 3.0 V, 0 C, VDDD 1.08 V, fast passives |
| fast_slow_passives | ff, VDDA 3.6 V, 70 C, VDDD 1.32 V, slow passives |

## level_up (elb_level_up)

slow_cold_high (ran):

```
level_up slow_cold_high: out_rise_s=3.4096e-10, out_fall_s=7.6251e-10, outb_fall_s=8.2006e-10, outb_rise_s=2.9136e-10, out_rise_ns=0.34096, out_fall_ns=0.76251, outb_rise_ns=0.29136, outb_fall_ns=0.82006, delay_ns=0.82006, vdda_high_a=-4.8676e-14, vdda_low_a=-4.8653e-14, static_na=4.8676e-05
row level_up_delay, met on the schematic: 0.8200647 ns (at most 2) at slow_cold_high
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_inv_2, elb_level_up; runs in build/signoff/crossings/level_up_slow_cold_high/spec
```

fast_hot_low (ran):

```
level_up fast_hot_low: out_rise_s=3.5125e-10, out_fall_s=9.0941e-10, outb_fall_s=9.6252e-10, outb_rise_s=3.0116e-10, out_rise_ns=0.35125, out_fall_ns=0.90941, outb_rise_ns=0.30116, outb_fall_ns=0.96252, delay_ns=0.96252, vdda_high_a=-9.5248e-11, vdda_low_a=-9.5248e-11, static_na=0.095248
row level_up_delay, met on the schematic: 0.9625179 ns (at most 2) at fast_hot_low
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_inv_2, elb_level_up; runs in build/signoff/crossings/level_up_fast_hot_low/spec
```

slow_fast_passives (ran):

```
level_up slow_fast_passives: out_rise_s=5.0567e-10, out_fall_s=1.0049e-09, outb_fall_s=1.0927e-09, outb_rise_s=4.2656e-10, out_rise_ns=0.50567, out_fall_ns=1.0049, outb_rise_ns=0.42656, outb_fall_ns=1.0927, delay_ns=1.0927, vdda_high_a=-3.1495e-14, vdda_low_a=-3.1496e-14, static_na=3.1496e-05
row level_up_delay, met on the schematic: 1.092716 ns (at most 2) at slow_fast_passives
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_inv_2, elb_level_up; runs in build/signoff/crossings/level_up_slow_fast_passives/spec
```

fast_slow_passives (ran):

```
level_up fast_slow_passives: out_rise_s=2.5936e-10, out_fall_s=7.2074e-10, outb_fall_s=7.5868e-10, outb_rise_s=2.2376e-10, out_rise_ns=0.25936, out_fall_ns=0.72074, outb_rise_ns=0.22376, outb_fall_ns=0.75868, delay_ns=0.75868, vdda_high_a=-1.3548e-10, vdda_low_a=-1.3548e-10, static_na=0.13548
row level_up_delay, met on the schematic: 0.7586842 ns (at most 2) at fast_slow_passives
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_inv_2, elb_level_up; runs in build/signoff/crossings/level_up_fast_slow_passives/spec
```

## dac (elb_dac)

slow_cold_high (ran):

```
dac slow_cold_high: v0_v=1.0949, lsb_mv=4.1233, top_v=2.1463, inl_lsb=0.00021219, dnl_lsb=1.0718e-05, vrref_v=2.1898, vrref_ratio=2, vrref_ratio_error_ppm=-3.9118, supply_ua=18.738, supply_span_na=0.039543, vdac_full_v=2.1462, vdac_zero_v=1.0949, vref_full_v=2.1462, settle_up_ns=239.24, settle_down_ns=177.71, settle_ns=239.24, settle_track_ns=855.25
row dac_inl, met on the schematic: 0.000212193 LSB (at most 0.5) at slow_cold_high
row dac_dnl, met on the schematic: 1.07181e-05 LSB (at most 0.5) at slow_cold_high
row dac_settle, met on the schematic: 239.243 ns (at most 1000) at slow_cold_high
row dac_supply, met on the schematic: 18.7381 uA (at most 20) at slow_cold_high
row dac_supply_span, met on the schematic: 0.0395426 nA (at most 10) at slow_cold_high
Not a sign-off. Schematic of elb_bias, elb_dac, elb_sample_hold, elb_reset_buffer; runs in build/signoff/crossings/dac_slow_cold_high/spec
```

fast_hot_low (ran):

```
dac fast_hot_low: v0_v=0.90759, lsb_mv=3.4157, top_v=1.7786, inl_lsb=5.2332e-05, dnl_lsb=7.1231e-06, vrref_v=1.8152, vrref_ratio=2, vrref_ratio_error_ppm=-2.9897, supply_ua=18.745, supply_span_na=0.012468, vdac_full_v=1.7785, vdac_zero_v=0.90765, vref_full_v=1.7785, settle_up_ns=198.39, settle_down_ns=147.37, settle_ns=198.39, settle_track_ns=625.39
row dac_inl, met on the schematic: 5.23322e-05 LSB (at most 0.5) at fast_hot_low
row dac_dnl, met on the schematic: 7.12308e-06 LSB (at most 0.5) at fast_hot_low
row dac_settle, met on the schematic: 198.394 ns (at most 1000) at fast_hot_low
row dac_supply, met on the schematic: 18.7446 uA (at most 20) at fast_hot_low
row dac_supply_span, met on the schematic: 0.0124679 nA (at most 10) at fast_hot_low
Not a sign-off. Schematic of elb_bias, elb_dac, elb_sample_hold, elb_reset_buffer; runs in build/signoff/crossings/dac_fast_hot_low/spec
```

slow_fast_passives (ran):

```
dac slow_fast_passives: v0_v=0.89589, lsb_mv=3.374, top_v=1.7563, inl_lsb=5.7021e-05, dnl_lsb=2.0433e-06, vrref_v=1.7918, vrref_ratio=2, vrref_ratio_error_ppm=-1.4827, supply_ua=18.736, supply_span_na=0.023948, vdac_full_v=1.7562, vdac_zero_v=0.89594, vref_full_v=1.7562, settle_up_ns=194.29, settle_down_ns=146.65, settle_ns=194.29, settle_track_ns=620.15
row dac_inl, met on the schematic: 5.70214e-05 LSB (at most 0.5) at slow_fast_passives
row dac_dnl, met on the schematic: 2.04328e-06 LSB (at most 0.5) at slow_fast_passives
row dac_settle, met on the schematic: 194.289 ns (at most 1000) at slow_fast_passives
row dac_supply, met on the schematic: 18.7365 uA (at most 20) at slow_fast_passives
row dac_supply_span, met on the schematic: 0.0239483 nA (at most 10) at slow_fast_passives
Not a sign-off. Schematic of elb_bias, elb_dac, elb_sample_hold, elb_reset_buffer; runs in build/signoff/crossings/dac_slow_fast_passives/spec
```

fast_slow_passives (ran):

```
dac fast_slow_passives: v0_v=1.1092, lsb_mv=4.1745, top_v=2.1737, inl_lsb=0.00025868, dnl_lsb=1.3453e-05, vrref_v=2.2184, vrref_ratio=2, vrref_ratio_error_ppm=-7.2385, supply_ua=18.747, supply_span_na=0.020894, vdac_full_v=2.1736, vdac_zero_v=1.1093, vref_full_v=2.1736, settle_up_ns=243.34, settle_down_ns=178.44, settle_ns=243.34, settle_track_ns=865.35
row dac_inl, met on the schematic: 0.00025868 LSB (at most 0.5) at fast_slow_passives
row dac_dnl, met on the schematic: 1.34533e-05 LSB (at most 0.5) at fast_slow_passives
row dac_settle, met on the schematic: 243.343 ns (at most 1000) at fast_slow_passives
row dac_supply, met on the schematic: 18.747 uA (at most 20) at fast_slow_passives
row dac_supply_span, met on the schematic: 0.0208944 nA (at most 10) at fast_slow_passives
Not a sign-off. Schematic of elb_bias, elb_dac, elb_sample_hold, elb_reset_buffer; runs in build/signoff/crossings/dac_fast_slow_passives/spec
```

## sample_hold (elb_sample_hold)

slow_cold_high (ran):

```
sample_hold slow_cold_high: v0_v=1.0949, top_v=2.1463, vtrack_lo=1.0949, vheld_lo=1.0947, vend_lo=1.0947, vtrack_hi=2.1463, vheld_hi=2.1462, vend_hi=2.1462, pedestal_lo_mv=-0.199, pedestal_hi_mv=-0.094, droop_lo_mv=0, droop_hi_mv=0, pedestal_mv=0.199, droop_mv=0
row sample_hold_pedestal, met on the schematic: 0.199 mV (at most 0.9) at slow_cold_high
row sample_hold_droop, met on the schematic: 0 mV (at most 0.36) at slow_cold_high
Not a sign-off. Schematic of elb_bias, elb_dac, elb_sample_hold; runs in build/signoff/crossings/sample_hold_slow_cold_high/spec
```

fast_hot_low (ran):

```
sample_hold fast_hot_low: v0_v=0.90759, top_v=1.7786, vtrack_lo=0.90759, vheld_lo=0.90741, vend_lo=0.90741, vtrack_hi=1.7786, vheld_hi=1.7785, vend_hi=1.7785, pedestal_lo_mv=-0.1816, pedestal_hi_mv=-0.124, droop_lo_mv=0.0005, droop_hi_mv=0, pedestal_mv=0.1816, droop_mv=0.0005
row sample_hold_pedestal, met on the schematic: 0.1816 mV (at most 0.9) at fast_hot_low
row sample_hold_droop, met on the schematic: 0.0005 mV (at most 0.36) at fast_hot_low
Not a sign-off. Schematic of elb_bias, elb_dac, elb_sample_hold; runs in build/signoff/crossings/sample_hold_fast_hot_low/spec
```

slow_fast_passives (ran):

```
sample_hold slow_fast_passives: v0_v=0.89589, top_v=1.7563, vtrack_lo=0.89589, vheld_lo=0.89572, vend_lo=0.89572, vtrack_hi=1.7563, vheld_hi=1.7562, vend_hi=1.7562, pedestal_lo_mv=-0.1706, pedestal_hi_mv=-0.086, droop_lo_mv=0, droop_hi_mv=0, pedestal_mv=0.1706, droop_mv=0
row sample_hold_pedestal, met on the schematic: 0.1706 mV (at most 0.9) at slow_fast_passives
row sample_hold_droop, met on the schematic: 0 mV (at most 0.36) at slow_fast_passives
Not a sign-off. Schematic of elb_bias, elb_dac, elb_sample_hold; runs in build/signoff/crossings/sample_hold_slow_fast_passives/spec
```

fast_slow_passives (ran):

```
sample_hold fast_slow_passives: v0_v=1.1092, top_v=2.1737, vtrack_lo=1.1092, vheld_lo=1.109, vend_lo=1.109, vtrack_hi=2.1737, vheld_hi=2.1736, vend_hi=2.1736, pedestal_lo_mv=-0.209, pedestal_hi_mv=-0.126, droop_lo_mv=0.001, droop_hi_mv=0, pedestal_mv=0.209, droop_mv=0.001
row sample_hold_pedestal, met on the schematic: 0.209 mV (at most 0.9) at fast_slow_passives
row sample_hold_droop, met on the schematic: 0.001 mV (at most 0.36) at fast_slow_passives
Not a sign-off. Schematic of elb_bias, elb_dac, elb_sample_hold; runs in build/signoff/crossings/sample_hold_fast_slow_passives/spec
```

## reset_buffer (elb_reset_buffer)

slow_cold_high (ran):

```
reset_buffer slow_cold_high: vrst_v=2.1899, offset_mv=0.17733, supply_ua=4.1524, rout_kohm=0.016611, vint_low_v=1.1951, vrst_dip_v=2.1245, settle_release_us=0.11348, settle_recharge_us=1.6821, settle_us=1.6821, pm_deg=85.101, ugf_khz=538.35
reset_buffer slow_cold_high mismatch: vrst_v=2.1554..2.1974(sigma 0.0143), offset_mv=-0.54158..0.85577(sigma 0.423), supply_ua=4.037..4.2846(sigma 0.0795), rout_kohm=0.01538..0.024544(sigma 0.00297), vint_low_v=1.1602..1.2029(sigma 0.0146), vrst_dip_v=2.0901..2.132(sigma 0.0142), settle_release_us=0.10748..0.11748(sigma 0.00313), settle_recharge_us=1.6457..1.71(sigma 0.0197), settle_us=1.6457..1.71(sigma 0.0197), pm_deg=82.768..87.631(sigma 1.38), ugf_khz=514.22..594.54(sigma 24.5)
row reset_buffer, met on the schematic: 85.101 deg (at least 45) at slow_cold_high
row reset_buffer_rout, met on the schematic: 0.0166111 kOhm (at most 5) at slow_cold_high
row reset_buffer_settle, met on the schematic: 1.68208 us (at most 10) at slow_cold_high
row reset_buffer_offset, met on the schematic: 0.4232541 mV (at most 0.6) at slow_cold_high, sigma of 10 samples
row reset_buffer_supply, met on the schematic: 4.15237 uA (at most 8) at slow_cold_high
Not a sign-off. Schematic of elb_bias, elb_dac, elb_reset_buffer; runs in build/signoff/crossings/reset_buffer_slow_cold_high/spec
```

fast_hot_low (ran):

```
reset_buffer fast_hot_low: vrst_v=1.8154, offset_mv=0.2027, supply_ua=4.1242, rout_kohm=0.025278, vint_low_v=0.62587, vrst_dip_v=1.7428, settle_release_us=0.14548, settle_recharge_us=3.3169, settle_us=3.3169, pm_deg=53.039, ugf_khz=437.88
reset_buffer fast_hot_low mismatch: vrst_v=1.7888..1.8211(sigma 0.0111), offset_mv=-0.53348..0.89764(sigma 0.429), supply_ua=4.0232..4.2416(sigma 0.0715), rout_kohm=0.019935..0.02798(sigma 0.00321), vint_low_v=0.59894..0.63195(sigma 0.0115), vrst_dip_v=1.7163..1.7485(sigma 0.011), settle_release_us=0.13948..0.15548(sigma 0.00568), settle_recharge_us=3.1308..3.453(sigma 0.101), settle_us=3.1308..3.453(sigma 0.101), pm_deg=51.23..54.576(sigma 0.975), ugf_khz=431.34..460.04(sigma 8.77)
row reset_buffer, met on the schematic: 53.039 deg (at least 45) at fast_hot_low
row reset_buffer_rout, met on the schematic: 0.0252785 kOhm (at most 5) at fast_hot_low
row reset_buffer_settle, met on the schematic: 3.31686 us (at most 10) at fast_hot_low
row reset_buffer_offset, met on the schematic: 0.4293479 mV (at most 0.6) at fast_hot_low, sigma of 10 samples
row reset_buffer_supply, met on the schematic: 4.12421 uA (at most 8) at fast_hot_low
Not a sign-off. Schematic of elb_bias, elb_dac, elb_reset_buffer; runs in build/signoff/crossings/reset_buffer_fast_hot_low/spec
```

slow_fast_passives (ran):

```
reset_buffer slow_fast_passives: vrst_v=1.792, offset_mv=0.18091, supply_ua=4.1264, rout_kohm=0.022763, vint_low_v=0.60086, vrst_dip_v=1.7222, settle_release_us=0.10148, settle_recharge_us=2.3405, settle_us=2.3405, pm_deg=61.759, ugf_khz=520.56
reset_buffer slow_fast_passives mismatch: vrst_v=1.7636..1.7982(sigma 0.0117), offset_mv=-0.54174..0.862(sigma 0.424), supply_ua=4.0118..4.2578(sigma 0.079), rout_kohm=0.015286..0.022854(sigma 0.00318), vint_low_v=0.57213..0.60751(sigma 0.0121), vrst_dip_v=1.6942..1.7285(sigma 0.0114), settle_release_us=0.09748..0.11148(sigma 0.00454), settle_recharge_us=2.2646..2.3525(sigma 0.0282), settle_us=2.2646..2.3525(sigma 0.0282), pm_deg=59.67..63.811(sigma 1.18), ugf_khz=509.75..551.87(sigma 12.6)
row reset_buffer, met on the schematic: 61.759 deg (at least 45) at slow_fast_passives
row reset_buffer_rout, met on the schematic: 0.0227625 kOhm (at most 5) at slow_fast_passives
row reset_buffer_settle, met on the schematic: 2.3405 us (at most 10) at slow_fast_passives
row reset_buffer_offset, met on the schematic: 0.4241879 mV (at most 0.6) at slow_fast_passives, sigma of 10 samples
row reset_buffer_supply, met on the schematic: 4.12642 uA (at most 8) at slow_fast_passives
Not a sign-off. Schematic of elb_bias, elb_dac, elb_reset_buffer; runs in build/signoff/crossings/reset_buffer_slow_fast_passives/spec
```

fast_slow_passives (ran):

```
reset_buffer fast_slow_passives: vrst_v=2.2186, offset_mv=0.20198, supply_ua=4.1472, rout_kohm=0.027681, vint_low_v=1.2253, vrst_dip_v=2.1525, settle_release_us=0.15148, settle_recharge_us=3.1325, settle_us=3.1325, pm_deg=72.499, ugf_khz=401.3
reset_buffer fast_slow_passives mismatch: vrst_v=2.1863..2.2254(sigma 0.0135), offset_mv=-0.53037..0.8942(sigma 0.428), supply_ua=4.0456..4.2652(sigma 0.0719), rout_kohm=0.018512..0.026369(sigma 0.00276), vint_low_v=1.1927..1.2325(sigma 0.0138), vrst_dip_v=2.1202..2.1594(sigma 0.0134), settle_release_us=0.14748..0.15948(sigma 0.00445), settle_recharge_us=2.9869..3.1527(sigma 0.0554), settle_us=2.9869..3.1527(sigma 0.0554), pm_deg=70.304..74.951(sigma 1.32), ugf_khz=391.42..427.83(sigma 11.1)
row reset_buffer, met on the schematic: 72.499 deg (at least 45) at fast_slow_passives
row reset_buffer_rout, met on the schematic: 0.0276809 kOhm (at most 5) at fast_slow_passives
row reset_buffer_settle, met on the schematic: 3.13249 us (at most 10) at fast_slow_passives
row reset_buffer_offset, met on the schematic: 0.4283569 mV (at most 0.6) at fast_slow_passives, sigma of 10 samples
row reset_buffer_supply, met on the schematic: 4.14724 uA (at most 8) at fast_slow_passives
Not a sign-off. Schematic of elb_bias, elb_dac, elb_reset_buffer; runs in build/signoff/crossings/reset_buffer_fast_slow_passives/spec
```

## injector (elb_injector)

slow_cold_high (ran):

```
injector slow_cold_high: leak_fa=3.1574, idle_na=5.926e-05, i_code3_na=120.03, i_code4_na=160.04, i_code5_na=200.04, i_code6_na=240.05, i_code7_na=280.06, i_code8_na=320.07, i_code9_na=360.08, i_code10_na=400.09, i_code11_na=440.1, i_code12_na=480.11, i_code13_na=520.11, i_code14_na=560.12, i_code15_na=600.13, supply_on_na=1080.1, err_max_pct=0.023, err_min_pct=0.022, err_max_we04_pct=-0.2352, err_min_we04_pct=-0.2377
row injector_high, met on the schematic: 0.023 % (at most 5) at slow_cold_high
row injector_low, met on the schematic: 0.022 % (at least -5) at slow_cold_high
row injector_leak, met on the schematic: 3.15741 fA (at most 100) at slow_cold_high
Not a sign-off. Schematic of elb_bias, elb_injector; runs in build/signoff/crossings/injector_slow_cold_high/spec
```

fast_hot_low (ran):

```
injector fast_hot_low: leak_fa=2.0131, idle_na=0.029316, i_code3_na=120.12, i_code4_na=160.16, i_code5_na=200.2, i_code6_na=240.24, i_code7_na=280.28, i_code8_na=320.32, i_code9_na=360.36, i_code10_na=400.4, i_code11_na=440.44, i_code12_na=480.48, i_code13_na=520.52, i_code14_na=560.56, i_code15_na=600.6, supply_on_na=1080.1, err_max_pct=0.101, err_min_pct=0.099, err_max_we04_pct=-0.1343, err_min_we04_pct=-0.1362
row injector_high, met on the schematic: 0.101 % (at most 5) at fast_hot_low
row injector_low, met on the schematic: 0.099 % (at least -5) at fast_hot_low
row injector_leak, met on the schematic: 2.01315 fA (at most 100) at fast_hot_low
Not a sign-off. Schematic of elb_bias, elb_injector; runs in build/signoff/crossings/injector_fast_hot_low/spec
```

slow_fast_passives (ran):

```
injector slow_fast_passives: leak_fa=2.5574, idle_na=3.363e-05, i_code3_na=119.99, i_code4_na=159.99, i_code5_na=199.99, i_code6_na=239.98, i_code7_na=279.98, i_code8_na=319.98, i_code9_na=359.97, i_code10_na=399.97, i_code11_na=439.97, i_code12_na=479.96, i_code13_na=519.96, i_code14_na=559.96, i_code15_na=599.95, supply_on_na=1080.1, err_max_pct=-0.0064, err_min_pct=-0.008, err_max_we04_pct=-0.2645, err_min_we04_pct=-0.2673
row injector_high, met on the schematic: -0.0064 % (at most 5) at slow_fast_passives
row injector_low, met on the schematic: -0.008 % (at least -5) at slow_fast_passives
row injector_leak, met on the schematic: 2.55741 fA (at most 100) at slow_fast_passives
Not a sign-off. Schematic of elb_bias, elb_injector; runs in build/signoff/crossings/injector_slow_fast_passives/spec
```

fast_slow_passives (ran):

```
injector fast_slow_passives: leak_fa=2.6191, idle_na=0.050532, i_code3_na=120.16, i_code4_na=160.21, i_code5_na=200.27, i_code6_na=240.32, i_code7_na=280.37, i_code8_na=320.43, i_code9_na=360.48, i_code10_na=400.54, i_code11_na=440.59, i_code12_na=480.64, i_code13_na=520.7, i_code14_na=560.75, i_code15_na=600.8, supply_on_na=1080.2, err_max_pct=0.134, err_min_pct=0.131, err_max_we04_pct=-0.1014, err_min_we04_pct=-0.1051
row injector_high, met on the schematic: 0.134 % (at most 5) at fast_slow_passives
row injector_low, met on the schematic: 0.131 % (at least -5) at fast_slow_passives
row injector_leak, met on the schematic: 2.61908 fA (at most 100) at fast_slow_passives
Not a sign-off. Schematic of elb_bias, elb_injector; runs in build/signoff/crossings/injector_fast_slow_passives/spec
```

## comparator (elb_comparator)

slow_cold_high (ran):

```
comparator slow_cold_high: rise_1v0_s=1.3364e-09, fall_1v0_s=1.3317e-09, rise_1v9_s=1.345e-09, fall_1v9_s=1.3309e-09, delay_rise_1v0_ns=1.3364, delay_fall_1v0_ns=1.3317, delay_rise_1v9_ns=1.345, delay_fall_1v9_ns=1.3309, delay_ns=1.345, vdda_clocked_a=-2.2829e-05, inn_max_v=1.9104, inn_min_v=1.9094, inn_avg_v=1.91, supply_ua=22.829, kickback_mv=0.584, down_inn_v=1.4995, down_inp_v=1.5, up_inn_v=1.5003, up_inp_v=1.5, offset_mv=0.0415, ramp_lag_ns=20.375, input_ff=7.8988
comparator slow_cold_high mismatch: rise_1v0_s=1.3293e-09..1.3575e-09(sigma 1.03e-11), fall_1v0_s=1.3182e-09..1.3362e-09(sigma 7.1e-12), rise_1v9_s=1.3417e-09..1.3637e-09(sigma 8.28e-12), fall_1v9_s=1.3175e-09..1.3354e-09(sigma 7.18e-12), delay_rise_1v0_ns=1.3293..1.3575(sigma 0.0103), delay_fall_1v0_ns=1.3182..1.3362(sigma 0.0071), delay_rise_1v9_ns=1.3417..1.3637(sigma 0.00828), delay_fall_1v9_ns=1.3175..1.3354(sigma 0.00718), delay_ns=1.3417..1.3637(sigma 0.00828), vdda_clocked_a=-2.3413e-05..-2.2553e-05(sigma 2.87e-07), inn_max_v=1.9103..1.9107(sigma 0.000127), inn_min_v=1.9092..1.9095(sigma 0.000101), inn_avg_v=1.91..1.91(sigma 6.95e-06), supply_ua=22.553..23.413(sigma 0.287), kickback_mv=0.519..0.829(sigma 0.108), down_inn_v=1.4969..1.5007(sigma 0.00123), down_inp_v=1.4999..1.5(sigma 2.3e-05), up_inn_v=1.4977..1.5017(sigma 0.00129), up_inp_v=1.4999..1.5(sigma 1.77e-05), offset_mv=-1.21..2.6705(sigma 1.26), ramp_lag_ns=20.275..25.4(sigma 2.42), input_ff=7.8473..8.1114(sigma 0.0984)
row comparator_delay, met on the schematic: 1.344994 ns (at most 5) at slow_cold_high
row comparator_offset, met on the schematic: 1.258127 mV (at most 2) at slow_cold_high, sigma of 6 samples
row comparator_kickback, met on the schematic: 0.584 mV (at most 1) at slow_cold_high
row comparator_load, met on the schematic: 7.898841 fF (at most 25) at slow_cold_high
Not a sign-off. Schematic of sg13g2_buf_2, elb_comparator, sg13g2_inv_1; runs in build/signoff/crossings/comparator_slow_cold_high/spec
```

fast_hot_low (exit 1):

```
comparator fast_hot_low: rise_1v0_s=1.651e-09, fall_1v0_s=1.6352e-09, rise_1v9_s=1.6577e-09, fall_1v9_s=1.6339e-09, delay_rise_1v0_ns=1.651, delay_fall_1v0_ns=1.6352, delay_rise_1v9_ns=1.6577, delay_fall_1v9_ns=1.6339, delay_ns=1.6577, vdda_clocked_a=-2.1443e-05, inn_max_v=1.9102, inn_min_v=1.9098, inn_avg_v=1.91, supply_ua=21.443, kickback_mv=0.181, down_inn_v=1.4996, down_inp_v=1.5, up_inn_v=1.5002, up_inp_v=1.5, offset_mv=0.0485, ramp_lag_ns=15.375, input_ff=9.3832
comparator fast_hot_low mismatch: rise_1v0_s=1.6319e-09..1.6811e-09(sigma 1.73e-11), fall_1v0_s=1.6115e-09..1.6545e-09(sigma 1.6e-11), rise_1v9_s=1.6419e-09..1.6832e-09(sigma 1.46e-11), fall_1v9_s=1.6106e-09..1.6527e-09(sigma 1.57e-11), delay_rise_1v0_ns=1.6319..1.6811(sigma 0.0173), delay_fall_1v0_ns=1.6115..1.6545(sigma 0.016), delay_rise_1v9_ns=1.6419..1.6832(sigma 0.0146), delay_fall_1v9_ns=1.6106..1.6527(sigma 0.0157), delay_ns=1.6523..1.6832(sigma 0.012), vdda_clocked_a=-2.2041e-05..-2.115e-05(sigma 3.03e-07), inn_max_v=1.9102..1.9102(sigma 1.32e-05), inn_min_v=1.9097..1.9098(sigma 3.95e-05), inn_avg_v=1.91..1.91(sigma 1.05e-06), supply_ua=21.15..22.041(sigma 0.303), kickback_mv=0.164..0.279(sigma 0.0402), down_inn_v=1.496..1.5035(sigma 0.00247), down_inp_v=1.5..1.5(sigma 1.26e-06), up_inn_v=1.4968..1.504(sigma 0.0024), up_inp_v=1.5..1.5(sigma 1.47e-06), offset_mv=-3.766..3.553(sigma 2.44), ramp_lag_ns=14.55..20.325(sigma 2.83), input_ff=9.3154..9.6525(sigma 0.125)
row comparator_delay, met on the schematic: 1.657687 ns (at most 5) at fast_hot_low
row comparator_offset, missed on the schematic: 2.435105 mV (at most 2) at fast_hot_low, sigma of 6 samples
row comparator_kickback, met on the schematic: 0.181 mV (at most 1) at fast_hot_low
row comparator_load, met on the schematic: 9.383191 fF (at most 25) at fast_hot_low
Not a sign-off. Schematic of sg13g2_buf_2, elb_comparator, sg13g2_inv_1; runs in build/signoff/crossings/comparator_fast_hot_low/spec
```

slow_fast_passives (ran):

```
comparator slow_fast_passives: rise_1v0_s=2.3144e-09, fall_1v0_s=2.1983e-09, rise_1v9_s=2.3257e-09, fall_1v9_s=2.1976e-09, delay_rise_1v0_ns=2.3144, delay_fall_1v0_ns=2.1983, delay_rise_1v9_ns=2.3257, delay_fall_1v9_ns=2.1976, delay_ns=2.3257, vdda_clocked_a=-2.1024e-05, inn_max_v=1.9101, inn_min_v=1.9099, inn_avg_v=1.91, supply_ua=21.024, kickback_mv=0.119, down_inn_v=1.4996, down_inp_v=1.5, up_inn_v=1.5003, up_inp_v=1.5, offset_mv=0.043, ramp_lag_ns=16.2, input_ff=7.9375
comparator slow_fast_passives mismatch: rise_1v0_s=2.2935e-09..2.3559e-09(sigma 2.52e-11), fall_1v0_s=2.1666e-09..2.2225e-09(sigma 1.94e-11), rise_1v9_s=2.3064e-09..2.3615e-09(sigma 2.19e-11), fall_1v9_s=2.166e-09..2.2217e-09(sigma 1.93e-11), delay_rise_1v0_ns=2.2935..2.3559(sigma 0.0252), delay_fall_1v0_ns=2.1666..2.2225(sigma 0.0194), delay_rise_1v9_ns=2.3064..2.3615(sigma 0.0219), delay_fall_1v9_ns=2.166..2.2217(sigma 0.0193), delay_ns=2.3064..2.3615(sigma 0.0219), vdda_clocked_a=-2.1643e-05..-2.0722e-05(sigma 3.22e-07), inn_max_v=1.9101..1.9101(sigma 5.64e-06), inn_min_v=1.9099..1.9099(sigma 6.47e-06), inn_avg_v=1.91..1.91(sigma 4.08e-07), supply_ua=20.722..21.643(sigma 0.322), kickback_mv=0.113..0.127(sigma 0.00532), down_inn_v=1.4966..1.5022(sigma 0.00186), down_inp_v=1.5..1.5(sigma 7.53e-07), up_inn_v=1.4975..1.5031(sigma 0.00189), up_inp_v=1.5..1.5(sigma 7.53e-07), offset_mv=-2.6575..2.944(sigma 1.87), ramp_lag_ns=16.2..21.2(sigma 2.71), input_ff=7.8853..8.152(sigma 0.0992)
row comparator_delay, met on the schematic: 2.325717 ns (at most 5) at slow_fast_passives
row comparator_offset, met on the schematic: 1.87338 mV (at most 2) at slow_fast_passives, sigma of 6 samples
row comparator_kickback, met on the schematic: 0.119 mV (at most 1) at slow_fast_passives
row comparator_load, met on the schematic: 7.937485 fF (at most 25) at slow_fast_passives
Not a sign-off. Schematic of sg13g2_buf_2, elb_comparator, sg13g2_inv_1; runs in build/signoff/crossings/comparator_slow_fast_passives/spec
```

fast_slow_passives (ran):

```
comparator fast_slow_passives: rise_1v0_s=1.1542e-09, fall_1v0_s=1.165e-09, rise_1v9_s=1.1593e-09, fall_1v9_s=1.164e-09, delay_rise_1v0_ns=1.1542, delay_fall_1v0_ns=1.165, delay_rise_1v9_ns=1.1593, delay_fall_1v9_ns=1.164, delay_ns=1.165, vdda_clocked_a=-2.4017e-05, inn_max_v=1.9107, inn_min_v=1.9091, inn_avg_v=1.91, supply_ua=24.017, kickback_mv=0.986, down_inn_v=1.4993, down_inp_v=1.4999, up_inn_v=1.5002, up_inp_v=1.4999, offset_mv=0.219, ramp_lag_ns=22.45, input_ff=9.3339
comparator fast_slow_passives mismatch: rise_1v0_s=1.1456e-09..1.1778e-09(sigma 1.07e-11), fall_1v0_s=1.151e-09..1.1774e-09(sigma 1.01e-11), rise_1v9_s=1.1541e-09..1.1792e-09(sigma 8.61e-12), fall_1v9_s=1.1502e-09..1.1763e-09(sigma 1.01e-11), delay_rise_1v0_ns=1.1456..1.1778(sigma 0.0107), delay_fall_1v0_ns=1.151..1.1774(sigma 0.0101), delay_rise_1v9_ns=1.1541..1.1792(sigma 0.00861), delay_fall_1v9_ns=1.1502..1.1763(sigma 0.0101), delay_ns=1.1598..1.1792(sigma 0.00737), vdda_clocked_a=-2.4563e-05..-2.374e-05(sigma 2.76e-07), inn_max_v=1.9107..1.911(sigma 0.000121), inn_min_v=1.9089..1.9091(sigma 7.23e-05), inn_avg_v=1.91..1.9101(sigma 7.77e-06), supply_ua=23.74..24.563(sigma 0.276), kickback_mv=0.939..1.166(sigma 0.0799), down_inn_v=1.4963..1.5008(sigma 0.00146), down_inp_v=1.4999..1.4999(sigma 2.56e-05), up_inn_v=1.4971..1.5019(sigma 0.00156), up_inp_v=1.4999..1.5(sigma 2.47e-05), offset_mv=-1.4225..3.188(sigma 1.5), ramp_lag_ns=18.175..27.775(sigma 3.53), input_ff=9.267..9.6001(sigma 0.124)
row comparator_delay, met on the schematic: 1.16503 ns (at most 5) at fast_slow_passives
row comparator_offset, met on the schematic: 1.501988 mV (at most 2) at fast_slow_passives, sigma of 6 samples
row comparator_kickback, met on the schematic: 0.986 mV (at most 1) at fast_slow_passives
row comparator_load, met on the schematic: 9.333859 fF (at most 25) at fast_slow_passives
Not a sign-off. Schematic of sg13g2_buf_2, elb_comparator, sg13g2_inv_1; runs in build/signoff/crossings/comparator_fast_slow_passives/spec
```

## loop (elb_frontend with elb_ota)

slow_cold_high (ran):

```
loop slow_cold_high vset=0.4: pm_20p_deg=16.847, ugf_20p_khz=1.055, pm_2n_deg=18.743, ugf_2n_khz=10.664, pm_600n_deg=84.092, ugf_600n_khz=435.33, pm_60n_deg=66.662, ugf_60n_khz=87.944, pm_open_120n_deg=74.749, ugf_open_120n_khz=338.53, pm_open_600n_deg=80.844, ugf_open_600n_khz=702.64
loop slow_cold_high vset=0.7: pm_20p_deg=16.707, ugf_20p_khz=1.07, pm_2n_deg=18.931, ugf_2n_khz=10.806, pm_600n_deg=84.233, ugf_600n_khz=443.74, pm_60n_deg=67.012, ugf_60n_khz=89.615, pm_open_120n_deg=74.845, ugf_open_120n_khz=345.58, pm_open_600n_deg=80.933, ugf_open_600n_khz=717.22
row loop_60n, met: 66.662 deg (at least 45) at slow_cold_high vset=0.4; 2 values from 66.662 to 67.012
row loop_600n, met: 84.092 deg (at least 45) at slow_cold_high vset=0.4; 2 values from 84.092 to 84.233
row loop_2n, measured: 18.743 deg (no limit) at slow_cold_high vset=0.4; 2 values from 18.743 to 18.931
row loop_20p, measured: 16.847 deg (no limit) at slow_cold_high vset=0.4; 2 values from 16.707 to 16.847
row loop_open_120n, met: 74.749 deg (at least 45) at slow_cold_high vset=0.4; 2 values from 74.749 to 74.845
row loop_open_600n, met: 80.844 deg (at least 45) at slow_cold_high vset=0.4; 2 values from 80.844 to 80.933
Not a sign-off. Configured netlists; runs in build/signoff/crossings/loop_slow_cold_high/spec
```

fast_hot_low (ran):

```
loop fast_hot_low vset=0.4: pm_20p_deg=19.522, ugf_20p_khz=0.978, pm_2n_deg=17.421, ugf_2n_khz=9.819, pm_600n_deg=76.571, ugf_600n_khz=389.59, pm_60n_deg=60.314, ugf_60n_khz=77.821, pm_open_120n_deg=65.419, ugf_open_120n_khz=273.98, pm_open_600n_deg=69.856, ugf_open_600n_khz=635.23
loop fast_hot_low vset=0.7: pm_20p_deg=19.291, ugf_20p_khz=0.997, pm_2n_deg=17.627, ugf_2n_khz=9.982, pm_600n_deg=76.616, ugf_600n_khz=398.35, pm_60n_deg=60.668, ugf_60n_khz=79.487, pm_open_120n_deg=65.576, ugf_open_120n_khz=280.38, pm_open_600n_deg=69.746, ugf_open_600n_khz=649.84
row loop_60n, met: 60.314 deg (at least 45) at fast_hot_low vset=0.4; 2 values from 60.314 to 60.668
row loop_600n, met: 76.571 deg (at least 45) at fast_hot_low vset=0.4; 2 values from 76.571 to 76.616
row loop_2n, measured: 17.421 deg (no limit) at fast_hot_low vset=0.4; 2 values from 17.421 to 17.627
row loop_20p, measured: 19.522 deg (no limit) at fast_hot_low vset=0.4; 2 values from 19.291 to 19.522
row loop_open_120n, met: 65.419 deg (at least 45) at fast_hot_low vset=0.4; 2 values from 65.419 to 65.576
row loop_open_600n, met: 69.746 deg (at least 45) at fast_hot_low vset=0.7; 2 values from 69.746 to 69.856
Not a sign-off. Configured netlists; runs in build/signoff/crossings/loop_fast_hot_low/spec
```

slow_fast_passives (ran):

```
loop slow_fast_passives vset=0.4: pm_20p_deg=18.848, ugf_20p_khz=1.19, pm_2n_deg=20.526, ugf_2n_khz=12.055, pm_600n_deg=78.055, ugf_600n_khz=507.93, pm_60n_deg=65.33, ugf_60n_khz=104.37, pm_open_120n_deg=68.241, ugf_open_120n_khz=363.19, pm_open_600n_deg=71.543, ugf_open_600n_khz=790.69
loop slow_fast_passives vset=0.7: pm_20p_deg=18.688, ugf_20p_khz=1.207, pm_2n_deg=20.732, ugf_2n_khz=12.217, pm_600n_deg=78.106, ugf_600n_khz=517.4, pm_60n_deg=65.606, ugf_60n_khz=106.3, pm_open_120n_deg=68.319, ugf_open_120n_khz=370.42, pm_open_600n_deg=71.491, ugf_open_600n_khz=806.03
row loop_60n, met: 65.33 deg (at least 45) at slow_fast_passives vset=0.4; 2 values from 65.33 to 65.606
row loop_600n, met: 78.055 deg (at least 45) at slow_fast_passives vset=0.4; 2 values from 78.055 to 78.106
row loop_2n, measured: 20.526 deg (no limit) at slow_fast_passives vset=0.4; 2 values from 20.526 to 20.732
row loop_20p, measured: 18.848 deg (no limit) at slow_fast_passives vset=0.4; 2 values from 18.688 to 18.848
row loop_open_120n, met: 68.241 deg (at least 45) at slow_fast_passives vset=0.4; 2 values from 68.241 to 68.319
row loop_open_600n, met: 71.491 deg (at least 45) at slow_fast_passives vset=0.7; 2 values from 71.491 to 71.543
Not a sign-off. Configured netlists; runs in build/signoff/crossings/loop_slow_fast_passives/spec
```

fast_slow_passives (ran):

```
loop fast_slow_passives vset=0.4: pm_20p_deg=17.48, ugf_20p_khz=0.867, pm_2n_deg=15.89, ugf_2n_khz=8.705, pm_600n_deg=81.565, ugf_600n_khz=333.06, pm_60n_deg=60.443, ugf_60n_khz=65.428, pm_open_120n_deg=72.064, ugf_open_120n_khz=254.53, pm_open_600n_deg=77.874, ugf_open_600n_khz=563.71
loop fast_slow_passives vset=0.7: pm_20p_deg=17.267, ugf_20p_khz=0.884, pm_2n_deg=16.085, ugf_2n_khz=8.85, pm_600n_deg=81.689, ugf_600n_khz=340.74, pm_60n_deg=60.887, ugf_60n_khz=66.839, pm_open_120n_deg=72.203, ugf_open_120n_khz=260.8, pm_open_600n_deg=77.895, ugf_open_600n_khz=577.22
row loop_60n, met: 60.443 deg (at least 45) at fast_slow_passives vset=0.4; 2 values from 60.443 to 60.887
row loop_600n, met: 81.565 deg (at least 45) at fast_slow_passives vset=0.4; 2 values from 81.565 to 81.689
row loop_2n, measured: 15.89 deg (no limit) at fast_slow_passives vset=0.4; 2 values from 15.89 to 16.085
row loop_20p, measured: 17.48 deg (no limit) at fast_slow_passives vset=0.4; 2 values from 17.267 to 17.48
row loop_open_120n, met: 72.064 deg (at least 45) at fast_slow_passives vset=0.4; 2 values from 72.064 to 72.203
row loop_open_600n, met: 77.874 deg (at least 45) at fast_slow_passives vset=0.4; 2 values from 77.874 to 77.895
Not a sign-off. Configured netlists; runs in build/signoff/crossings/loop_fast_slow_passives/spec
```

## electrode (elb_frontend with elb_bias)

slow_cold_high (ran):

```
electrode slow_cold_high vset=0.4: shift_mv=-2.0249e-05, offset_mv=1.172e-05, gate_20p_v=0.7993, gate_600n_v=1.1163, extra_a=8.2699e-09, we_peak_v=0.40097, we_start_v=0.4, supply_step_pct=8.2699, supply_step_we_mv=0.9729
electrode slow_cold_high vset=0.7: shift_mv=-4.9854e-05, offset_mv=-2.463e-05, gate_20p_v=1.1854, gate_600n_v=1.4952, extra_a=8.2978e-09, we_peak_v=0.70099, we_start_v=0.7, supply_step_pct=8.2978, supply_step_we_mv=0.993
electrode slow_cold_high mismatch: shift_mv=-0.00050632..0.00045996(sigma 0.000319), offset_mv=-4.133..2.5698(sigma 1.66), gate_20p_v=1.1791..1.1891(sigma 0.00208), gate_600n_v=1.489..1.4988(sigma 0.00205), extra_a=8.1896e-09..8.3805e-09(sigma 5.93e-11), we_peak_v=0.69686..0.70356(sigma 0.00166), we_start_v=0.69587..0.70257(sigma 0.00166), supply_step_pct=8.1896..8.3805(sigma 0.0593), supply_step_we_mv=0.9894..0.9961(sigma 0.00186)
row electrode_shift, met: -4.985379e-05 mV (at least -1, at most 1) at slow_cold_high vset=0.7; 2 values from -4.9854e-05 to -2.0249e-05
row electrode_offset, measured: -5.116971 mV (no limit) at slow_cold_high, 3sigma of 30 samples; 2 values from -5.117 to 4.8373
Not a sign-off. Configured netlists; runs in build/signoff/crossings/electrode_slow_cold_high/spec
```

fast_hot_low (ran):

```
electrode fast_hot_low vset=0.4: shift_mv=-1.2853e-05, offset_mv=1.2741e-05, gate_20p_v=0.54794, gate_600n_v=0.94765, extra_a=7.9006e-09, we_peak_v=0.40078, we_start_v=0.4, supply_step_pct=7.9006, supply_step_we_mv=0.7809
electrode fast_hot_low vset=0.7: shift_mv=-2.9531e-05, offset_mv=-1.083e-05, gate_20p_v=0.93804, gate_600n_v=1.3263, extra_a=7.9555e-09, we_peak_v=0.7008, we_start_v=0.7, supply_step_pct=7.9555, supply_step_we_mv=0.801
electrode fast_hot_low mismatch: shift_mv=-0.00047462..0.00038401(sigma 0.000246), offset_mv=-4.3114..2.6907(sigma 1.74), gate_20p_v=0.93155..0.94184(sigma 0.00218), gate_600n_v=1.3199..1.33(sigma 0.00213), extra_a=7.8695e-09..8.0205e-09(sigma 4.77e-11), we_peak_v=0.69649..0.70349(sigma 0.00174), we_start_v=0.69569..0.70269(sigma 0.00174), supply_step_pct=7.8695..8.0205(sigma 0.0477), supply_step_we_mv=0.7989..0.8032(sigma 0.00114)
row electrode_shift, met: -2.953068e-05 mV (at least -1, at most 1) at fast_hot_low vset=0.7; 2 values from -2.9531e-05 to -1.2853e-05
row electrode_offset, measured: -5.376745 mV (no limit) at fast_hot_low, 3sigma of 30 samples; 2 values from -5.3767 to 5.0647
Not a sign-off. Configured netlists; runs in build/signoff/crossings/electrode_fast_hot_low/spec
```

slow_fast_passives (ran):

```
electrode slow_fast_passives vset=0.4: shift_mv=-1.1527e-05, offset_mv=3.7847e-06, gate_20p_v=0.7993, gate_600n_v=1.1163, extra_a=7.2029e-09, we_peak_v=0.40094, we_start_v=0.4, supply_step_pct=7.2029, supply_step_we_mv=0.939
electrode slow_fast_passives vset=0.7: shift_mv=-2.507e-05, offset_mv=-1.3069e-05, gate_20p_v=1.1854, gate_600n_v=1.4952, extra_a=7.2117e-09, we_peak_v=0.70096, we_start_v=0.7, supply_step_pct=7.2117, supply_step_we_mv=0.9588
electrode slow_fast_passives mismatch: shift_mv=-0.00045352..0.00047211(sigma 0.000295), offset_mv=-4.1328..2.5697(sigma 1.66), gate_20p_v=1.1792..1.1891(sigma 0.00208), gate_600n_v=1.489..1.4988(sigma 0.00205), extra_a=7.1078e-09..7.2923e-09(sigma 5.77e-11), we_peak_v=0.69683..0.70353(sigma 0.00166), we_start_v=0.69587..0.70257(sigma 0.00166), supply_step_pct=7.1078..7.2923(sigma 0.0577), supply_step_we_mv=0.9554..0.9619(sigma 0.00173)
row electrode_shift, met: -2.507006e-05 mV (at least -1, at most 1) at slow_fast_passives vset=0.7; 2 values from -2.507e-05 to -1.1527e-05
row electrode_offset, measured: -5.116693 mV (no limit) at slow_fast_passives, 3sigma of 30 samples; 2 values from -5.1167 to 4.837
Not a sign-off. Configured netlists; runs in build/signoff/crossings/electrode_slow_fast_passives/spec
```

fast_slow_passives (ran):

```
electrode fast_slow_passives vset=0.4: shift_mv=-8.0324e-05, offset_mv=0.00011847, gate_20p_v=0.54794, gate_600n_v=0.94765, extra_a=8.7745e-09, we_peak_v=0.40081, we_start_v=0.4, supply_step_pct=8.7745, supply_step_we_mv=0.8136
electrode fast_slow_passives vset=0.7: shift_mv=-0.00021647, offset_mv=-6.9511e-05, gate_20p_v=0.93804, gate_600n_v=1.3263, extra_a=8.8553e-09, we_peak_v=0.70083, we_start_v=0.7, supply_step_pct=8.8553, supply_step_we_mv=0.8344
electrode fast_slow_passives mismatch: shift_mv=-0.00062714..0.0002967(sigma 0.000307), offset_mv=-4.3117..2.691(sigma 1.74), gate_20p_v=0.93155..0.94184(sigma 0.00218), gate_600n_v=1.3199..1.33(sigma 0.00213), extra_a=8.7696e-09..8.9192e-09(sigma 4.7e-11), we_peak_v=0.69652..0.70352(sigma 0.00174), we_start_v=0.69569..0.70269(sigma 0.00174), supply_step_pct=8.7696..8.9192(sigma 0.047), supply_step_we_mv=0.8322..0.8366(sigma 0.00119)
row electrode_shift, met: -0.0002164669 mV (at least -1, at most 1) at fast_slow_passives vset=0.7; 2 values from -0.00021647 to -8.0324e-05
row electrode_offset, measured: -5.37677 mV (no limit) at fast_slow_passives, 3sigma of 30 samples; 2 values from -5.3768 to 5.0648
Not a sign-off. Configured netlists; runs in build/signoff/crossings/electrode_fast_slow_passives/spec
```

## test_entry (elb_frontend with elb_injector)

slow_cold_high (exit 1):

```
test_entry slow_cold_high vset=0.4: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings/test_entry_slow_cold_high/spec/test_entry/slow_cold_high_vset_0.4/run.log
test_entry slow_cold_high vset=0.7: we_entry_v=0.7, we_up_v=0.7, we_down_v=0.7, gate_floor_v=4.737e-08, entry_settle_us=80.165, code_up_settle_us=5.5448, code_down_settle_us=6.7629
row test_entry_settle, not measured: 1 of 2 runs gave no value: at slow_cold_high vset=0.4, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings/test_entry_slow_cold_high/spec/test_entry/slow_cold_high_vset_0.4/run.log
row test_code_up_settle, not measured: 1 of 2 runs gave no value: at slow_cold_high vset=0.4, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings/test_entry_slow_cold_high/spec/test_entry/slow_cold_high_vset_0.4/run.log
row test_code_down_settle, not measured: 1 of 2 runs gave no value: at slow_cold_high vset=0.4, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/signoff/crossings/test_entry_slow_cold_high/spec/test_entry/slow_cold_high_vset_0.4/run.log
Not a sign-off. Schematic of elb_bias, sg13g2_buf_2, sg13g2_inv_2, elb_level_up, elb_injector; runs in build/signoff/crossings/test_entry_slow_cold_high/spec
```

fast_hot_low (ran):

```
test_entry fast_hot_low vset=0.4: we_entry_v=0.4, we_up_v=0.4, we_down_v=0.4, gate_floor_v=0.27467, entry_settle_us=21.626, code_up_settle_us=6.0272, code_down_settle_us=6.3123
test_entry fast_hot_low vset=0.7: we_entry_v=0.7, we_up_v=0.7, we_down_v=0.7, gate_floor_v=0.69582, entry_settle_us=21.215, code_up_settle_us=5.9877, code_down_settle_us=6.2786
row test_entry_settle, met on the schematic: 21.6256 us (at most 800) at fast_hot_low vset=0.4; 2 values from 21.215 to 21.626
row test_code_up_settle, met on the schematic: 6.02717 us (at most 10) at fast_hot_low vset=0.4; 2 values from 5.9877 to 6.0272
row test_code_down_settle, met on the schematic: 6.31226 us (at most 10) at fast_hot_low vset=0.4; 2 values from 6.2786 to 6.3123
Not a sign-off. Schematic of elb_bias, sg13g2_buf_2, sg13g2_inv_2, elb_level_up, elb_injector; runs in build/signoff/crossings/test_entry_fast_hot_low/spec
```

slow_fast_passives (ran):

```
test_entry slow_fast_passives vset=0.4: we_entry_v=0.4, we_up_v=0.4, we_down_v=0.4, gate_floor_v=-7.8607e-10, entry_settle_us=116.47, code_up_settle_us=4.904, code_down_settle_us=5.5091
test_entry slow_fast_passives vset=0.7: we_entry_v=0.7, we_up_v=0.7, we_down_v=0.7, gate_floor_v=-2.7194e-10, entry_settle_us=69.581, code_up_settle_us=4.8309, code_down_settle_us=5.4775
row test_entry_settle, met on the schematic: 116.472 us (at most 800) at slow_fast_passives vset=0.4; 2 values from 69.581 to 116.47
row test_code_up_settle, met on the schematic: 4.90398 us (at most 10) at slow_fast_passives vset=0.4; 2 values from 4.8309 to 4.904
row test_code_down_settle, met on the schematic: 5.5091 us (at most 10) at slow_fast_passives vset=0.4; 2 values from 5.4775 to 5.5091
Not a sign-off. Schematic of elb_bias, sg13g2_buf_2, sg13g2_inv_2, elb_level_up, elb_injector; runs in build/signoff/crossings/test_entry_slow_fast_passives/spec
```

fast_slow_passives (ran):

```
test_entry fast_slow_passives vset=0.4: we_entry_v=0.4, we_up_v=0.4, we_down_v=0.4, gate_floor_v=0.27353, entry_settle_us=24.534, code_up_settle_us=6.8202, code_down_settle_us=8.1954
test_entry fast_slow_passives vset=0.7: we_entry_v=0.7, we_up_v=0.7, we_down_v=0.7, gate_floor_v=0.69518, entry_settle_us=23.935, code_up_settle_us=6.7926, code_down_settle_us=8.2076
row test_entry_settle, met on the schematic: 24.5343 us (at most 800) at fast_slow_passives vset=0.4; 2 values from 23.935 to 24.534
row test_code_up_settle, met on the schematic: 6.82025 us (at most 10) at fast_slow_passives vset=0.4; 2 values from 6.7926 to 6.8202
row test_code_down_settle, met on the schematic: 8.20759 us (at most 10) at fast_slow_passives vset=0.7; 2 values from 8.1954 to 8.2076
Not a sign-off. Schematic of elb_bias, sg13g2_buf_2, sg13g2_inv_2, elb_level_up, elb_injector; runs in build/signoff/crossings/test_entry_fast_slow_passives/spec
```
