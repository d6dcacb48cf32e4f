* fast recovery
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* charge in a 10 ns trapezoid at 100 ns
.param qfc=1
Iq 0 strip PULSE(0 {qfc*1e-15/10e-9} 100n 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1
save v(fout) v(hit) v(vdd) v(xchannel.vbl)

* fast baseline and gain from 1 fC
tran 0.1n 400n 0 0.5n
meas tran supply avg v(vdd) from=50n to=100n
meas tran base avg v(fout) from=50n to=100n
meas tran top max v(fout) from=100n to=400n
meas tran level avg v(xchannel.vbl) from=50n to=100n
let gain = top - base
let step = base + 1.5*gain - level
let half = 0.5*supply
set half = "$&half"
let fast_gain_mv_fc = 1000*gain
echo "fast_gain_mv_fc = $&fast_gain_mv_fc"

* count hit edges over 5 us from the operating point, threshold at 1.5 fC, no charge
* A hit already high at the start counts as an edge.
alterparam vthstep = $&step
alterparam qfc = 0
reset
tran 1n 5u 0 1n
let above = v(hit) - $half
let state = 0.5*(1 + above/abs(above))
let points = length(state)
let change = state[1,points-1] - state[0,points-2]
let false_edges = mean(abs(change))*(points - 1) + state[0]
echo "false_edges = $&false_edges"

* 15 fC, until hit has fallen and fout stays within 5 mV of its baseline
alterparam qfc = 15
reset
tran 0.5n 2u 0 1n
let settled = -1
let released = -1
let rising = -1
meas tran rest avg v(fout) from=50n to=100n
let excursion = abs(v(fout) - rest)
meas tran rising when v(hit)=$half rise=1 from=100n
meas tran released when v(hit)=$half fall=last from=100n
meas tran settled when excursion=5m cross=last from=100n
meas tran remaining max excursion from=1.9u to=2u
meas tran hitend max v(hit) from=1.9u to=2u
if (rising > 0) & (released > 0) & (settled > 0) & (remaining < 5m) & (hitend < $half)
  let last = settled
  if released > settled
    let last = released
  end
  let fast_recovery_us = 1e6*(last - 100n)
  echo "fast_recovery_us = $&fast_recovery_us"
else
  echo "hit or fout not back within 1.9 us of 15 fC"
end
.endc
.end
