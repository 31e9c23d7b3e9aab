* ONE RAMP
* The crossing and the deciding edge are counted in clocks from the releasing clock edge, which moves with the
* release by {phase}. A ramp with no decision leaves a failed measure, which voids the deck.
let fraction = $step / 8
alterparam phase = $&fraction
set fraction = "$&fraction"
reset
stop when v(decided) > 0.5
tran 1n $stop
delete all
let half = 0.5 * v(vddd)[0]
meas tran t_rel when v(clk)=$&half rise=6
meas tran t_cross when v(xfe.vint)=v(vref) fall=1 td=53n
meas tran t_decided when v(cmp)=$&half rise=1 td=53n
meas tran t_edge when v(clk)=$&half rise=last from=53n to=$&t_decided
let origin = t_rel + $fraction * 10n
let cross_clk = (t_cross - origin) / 10n
let edge_clk = (t_edge - origin) / 10n
let current_na = -1e9 * evrst#branch[0]
echo "cross_{$label}_{$step}_clk = $&cross_clk"
echo "edge_{$label}_{$step}_clk = $&edge_clk"
echo "current_{$label}_{$step}_na = $&current_na"
rusage time
