Test-current injector codes, leakage and supply current

.param hi={vdd}

* SUPPLY AND BIAS
VDDA vdda 0 {vdd}
IBIAS vdda ibias 1u
XBIAS ibias ib_ota ib_cmp ib_rst ib_dac ib_inj vdda 0 elb_bias
ROTA vdda ib_ota 1meg
RCMP vdda ib_cmp 1meg
RRST vdda ib_rst 1meg
RDAC vdda ib_dac 1meg

* CONTROLS
VEN en 0 dc 0
VENB enb 0 dc {vdd}
VC0 c0 0 dc 0
VC1 c1 0 dc 0
VC2 c2 0 dc 0
VC3 c3 0 dc 0

* DEVICE UNDER TEST
* The conveyor holds WE at the set potential, 0.4 to 0.7 V.
VINJSUP vdda vdda_inj 0
XINJ we en enb c0 c1 c2 c3 ib_inj vdda_inj 0 elb_injector
VWE we 0 dc 0.7

.control
let vsup = @vdda[dc]
set hi = "$&vsup"

* LEAKAGE, EN low with every code bit set
alter vc0 dc = $hi
alter vc1 dc = $hi
alter vc2 dc = $hi
alter vc3 dc = $hi
op
let leak_high = abs(i(vwe)) * 1e15
let idle = i(vinjsup) * 1e9
set leak_high = "$&leak_high"
set idle = "$&idle"
alter vwe dc = 0.4
op
let leak_low = abs(i(vwe)) * 1e15
let leak = 0.5 * (leak_low + $leak_high + abs(leak_low - $leak_high))
echo "leak_fa = $&leak"
echo "idle_na = $idle"
alter vwe dc = 0.7

* CODES
* Every code is read with WE at 0.7 V, then once more at 0.4 V, where the sinks have the least headroom.
alter ven dc = $hi
alter venb dc = 0
foreach level 0.7 0.4
  alter vwe dc = $level
  set errors = ( )
  foreach code 3 4 5 6 7 8 9 10 11 12 13 14 15
    let x = $hi * ($code - 2 * floor($code / 2))
    alter vc0 dc = $&x
    let x = $hi * (floor($code / 2) - 2 * floor($code / 4))
    alter vc1 dc = $&x
    let x = $hi * (floor($code / 4) - 2 * floor($code / 8))
    alter vc2 dc = $&x
    let x = $hi * floor($code / 8)
    alter vc3 dc = $&x
    op
    let inj = -i(vwe) * 1e9
    let err = (inj / (40 * $code) - 1) * 100
    let supply = i(vinjsup) * 1e9
    if $level eq 0.7
      echo "i_code{$code}_na = $&inj"
      if $code eq 15
        echo "supply_on_na = $&supply"
      end
    end
    * compose reads a leading minus as a subtraction, so the errors are listed with an offset
    let shifted = err + 100
    set errors = ( $errors "$&shifted" )
    destroy $curplot
  end
  setplot new
  compose shifted values $errors
  let err = shifted - 100
  let err_max = vecmax(err)
  let err_min = vecmin(err)
  if $level eq 0.7
    echo "err_max_pct = $&err_max"
    echo "err_min_pct = $&err_min"
  else
    echo "err_max_we04_pct = $&err_max"
    echo "err_min_we04_pct = $&err_min"
  end
end
.endc

.end
