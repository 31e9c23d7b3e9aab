DAC linearity, levels, settling and supply current

* SUPPLY AND BIAS
VDDA vdda 0 {vdd}
VDACSUP vdda vdda_dac 0
IBIAS vdda ibias 1u
XBIAS ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
ROTA vdda ib_ota 1meg
RCMP vdda ib_cmp 1meg
RINJ vdda ib_inj 1meg

* CODE INPUTS
* Every bit steps together: 0 to 255 at 0.6 us, back to 0 at 4.1 us, up again at 7.5 us. Each bit arrives
* as two VDDD phases through about 1 kOhm, as from the controller's buffer and inverter.
.param tr=100p
.param hi={vdd}
.param lo={vddd}
VB0 b0 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VB1 b1 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VB2 b2 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VB3 b3 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VB4 b4 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VT1 t1 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VT2 t2 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VT3 t3 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VT4 t4 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VT5 t5 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VT6 t6 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VT7 t7 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tr} {lo} 4.1u {lo} {4.1u+tr} 0 7.5u 0 {7.5u+tr} {lo})
VB0N b0n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VB1N b1n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VB2N b2n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VB3N b3n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VB4N b4n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VT1N t1n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VT2N t2n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VT3N t3n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VT4N t4n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VT5N t5n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VT6N t6n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)
VT7N t7n 0 dc {lo} pwl(0 {lo} 0.6u {lo} {0.6u+tr} 0 4.1u 0 {4.1u+tr} {lo} 7.5u {lo} {7.5u+tr} 0)

RB0 b0 d0 1k
RB0N b0n d0n 1k
RB1 b1 d1 1k
RB1N b1n d1n 1k
RB2 b2 d2 1k
RB2N b2n d2n 1k
RB3 b3 d3 1k
RB3N b3n d3n 1k
RB4 b4 d4 1k
RB4N b4n d4n 1k
RT1 t1 dt1 1k
RT1N t1n dt1n 1k
RT2 t2 dt2 1k
RT2N t2n dt2n 1k
RT3 t3 dt3 1k
RT3N t3n dt3n 1k
RT4 t4 dt4 1k
RT4N t4n dt4n 1k
RT5 t5 dt5 1k
RT5N t5n dt5n 1k
RT6 t6 dt6 1k
RT6N t6n dt6n 1k
RT7 t7 dt7 1k
RT7N t7n dt7n 1k

* SAMPLE AND HOLD PHASES
* Hold from 0.5 to 2.6 us and from 4.0 to 6.1 us, track otherwise.
VSH shs 0 dc {hi} pwl(0 {hi} 0.5u {hi} {0.5u+tr} 0 2.6u 0 {2.6u+tr} {hi} 4.0u {hi} {4.0u+tr} 0 6.1u 0 {6.1u+tr} {hi})
VSHB shbs 0 dc 0 pwl(0 0 0.5u 0 {0.5u+tr} {hi} 2.6u {hi} {2.6u+tr} 0 4.0u 0 {4.0u+tr} {hi} 6.1u {hi} {6.1u+tr} 0)
RSH shs sh 2k
RSHB shbs shb 2k

* DEVICES UNDER TEST
XDAC d0 d1 d2 d3 d4 dt1 dt2 dt3 dt4 dt5 dt6 dt7 d0n d1n d2n d3n d4n dt1n dt2n dt3n dt4n dt5n dt6n dt7n vdac vrref ib_dac vdda_dac 0 elb_dac
XSH vdac vref sh shb vdda 0 elb_sample_hold
CPRE vref 0 20f
XRST vrref vrst ib_rst vdda 0 elb_reset_buffer

.control
let vlogic = @vb0n[dc]
set hi = "$&vlogic"
let vcode = vector(256)
let isup = vector(256)
let vrref = 0
set keep = $curplot

* LINEARITY, one operating point a code
* Each operating point starts with gmin stepping, because plain Newton from the last code lost the switch
* drivers' latches and returned a wrong solution.
option noopiter
foreach t 0 1 2 3 4 5 6 7
  let x = $hi * ($t ge 1)
  alter vt1 dc = $&x
  let x = $hi - x
  alter vt1n dc = $&x
  let x = $hi * ($t ge 2)
  alter vt2 dc = $&x
  let x = $hi - x
  alter vt2n dc = $&x
  let x = $hi * ($t ge 3)
  alter vt3 dc = $&x
  let x = $hi - x
  alter vt3n dc = $&x
  let x = $hi * ($t ge 4)
  alter vt4 dc = $&x
  let x = $hi - x
  alter vt4n dc = $&x
  let x = $hi * ($t ge 5)
  alter vt5 dc = $&x
  let x = $hi - x
  alter vt5n dc = $&x
  let x = $hi * ($t ge 6)
  alter vt6 dc = $&x
  let x = $hi - x
  alter vt6n dc = $&x
  let x = $hi * ($t ge 7)
  alter vt7 dc = $&x
  let x = $hi - x
  alter vt7n dc = $&x
  foreach b4 0 1
    let x = $hi * $b4
    alter vb4 dc = $&x
    let x = $hi - x
    alter vb4n dc = $&x
    foreach b3 0 1
      let x = $hi * $b3
      alter vb3 dc = $&x
      let x = $hi - x
      alter vb3n dc = $&x
      foreach b2 0 1
        let x = $hi * $b2
        alter vb2 dc = $&x
        let x = $hi - x
        alter vb2n dc = $&x
        foreach b1 0 1
          let x = $hi * $b1
          alter vb1 dc = $&x
          let x = $hi - x
          alter vb1n dc = $&x
          foreach b0 0 1
            let x = $hi * $b0
            alter vb0 dc = $&x
            let x = $hi - x
            alter vb0n dc = $&x
            op
            let code = 32 * $t + 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
            set code = "$&code"
            let {$keep}.vcode[$code] = v(vdac)
            let {$keep}.isup[$code] = i(vdacsup) * 1e6
            let {$keep}.vrref = v(vrref)
            destroy $curplot
          end
        end
      end
    end
  end
end

setplot $keep
let v0 = vcode[0]
let vtop = vcode[255]
let lsb = (vcode[255] - vcode[0]) / 255
let k = vector(256)
let inl = (vcode - v0 - k * lsb) / lsb
let dnl = (vcode[1,255] - vcode[0,254]) / lsb - 1
let inl_max = vecmax(abs(inl))
let dnl_max = vecmax(abs(dnl))
let ratio = vrref / v0
let ratio_ppm = (ratio - 2) * 1e6
let isup_max = vecmax(isup)
let isup_span = (vecmax(isup) - vecmin(isup)) * 1e3
let lsb_mv = lsb * 1e3
set lsbv = "$&lsb"
echo "v0_v = $&v0"
echo "lsb_mv = $&lsb_mv"
echo "top_v = $&vtop"
echo "inl_lsb = $&inl_max"
echo "dnl_lsb = $&dnl_max"
echo "vrref_v = $&vrref"
echo "vrref_ratio = $&ratio"
echo "vrref_ratio_error_ppm = $&ratio_ppm"
echo "supply_ua = $&isup_max"
echo "supply_span_na = $&isup_span"

* SETTLING
* The code is stepped while the sample-and-hold holds, as in a frame, then once more while it tracks.
alter vb0 dc = 0
alter vb0n dc = $hi
alter vb1 dc = 0
alter vb1n dc = $hi
alter vb2 dc = 0
alter vb2n dc = $hi
alter vb3 dc = 0
alter vb3n dc = $hi
alter vb4 dc = 0
alter vb4n dc = $hi
alter vt1 dc = 0
alter vt1n dc = $hi
alter vt2 dc = 0
alter vt2n dc = $hi
alter vt3 dc = 0
alter vt3n dc = $hi
alter vt4 dc = 0
alter vt4n dc = $hi
alter vt5 dc = 0
alter vt5n dc = $hi
alter vt6 dc = 0
alter vt6n dc = $hi
alter vt7 dc = 0
alter vt7n dc = $hi
save vdac vref
tran 1n 9.5u
let band = 0.5 * $lsbv
meas tran vdac_full_v find v(vdac) at=2.5u
meas tran vdac_zero_v find v(vdac) at=6.0u
meas tran vref_full_v find v(vref) at=9.5u
let out_up = (abs(v(vdac) - vdac_full_v) gt band) * (time gt 0.6u) * (time lt 2.5u)
let out_down = (abs(v(vdac) - vdac_zero_v) gt band) * (time gt 4.1u) * (time lt 6.0u)
let out_track = (abs(v(vref) - vref_full_v) gt band) * (time gt 7.5u)
let settle_up = (vecmax(out_up * time) - 0.6u) * 1e9
let settle_down = (vecmax(out_down * time) - 4.1u) * 1e9
let settle_track = (vecmax(out_track * time) - 7.5u) * 1e9
let settle = 0.5 * (settle_up + settle_down + abs(settle_up - settle_down))
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"
echo "settle_ns = $&settle"
echo "settle_track_ns = $&settle_track"
.endc

.end
