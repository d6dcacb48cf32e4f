* fast baseline against leakage
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 1 fC of holes in a 10 ns trapezoid, for the fast gain
Iq 0 strip PULSE(0 0.1u 1u 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1
save v(fout)

* baseline and gain with no leakage, from the operating point
alterparam ileak = 0
reset
tran 0.2n 1.3u 0 0.5n
let base0 = -1
let early0 = -1
let top = -1
meas tran early0 avg v(fout) from=0.2u to=0.5u
meas tran base0 avg v(fout) from=0.7u to=1u
meas tran top max v(fout) from=1u to=1.3u
set base0 = "$&base0"
set early0 = "$&early0"
set top = "$&top"

* baseline at 50 nA
alterparam ileak = 50n
reset
tran 0.2n 1u 0 0.5n
let base50 = -1
let early50 = -1
meas tran early50 avg v(fout) from=0.2u to=0.5u
meas tran base50 avg v(fout) from=0.7u to=1u

let base0 = $base0
let early0 = $early0
let top = $top
if (base0 > 0) & (base50 > 0) & (top > base0)
  let gain = 1000*(top - base0)
  let move_mv = 1000*abs(base50 - base0)
  let drift_mv = 1000*max(abs(base0 - early0), abs(base50 - early50))
  let fast_baseline_fc = move_mv/gain
  let b0 = 1000*base0
  let b50 = 1000*base50
  echo "fast_baseline_0na_mv = $&b0"
  echo "fast_baseline_50na_mv = $&b50"
  echo "fast_gain_mv_fc = $&gain"
  echo "fast_drift_mv = $&drift_mv"
  echo "fast_baseline_fc = $&fast_baseline_fc"
else
  echo "fast baseline not measured"
end
.endc
.end
