* fast baseline against leakage
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 1 fC of holes in a 10 ns trapezoid, for the fast gain
Iq 0 strip PULSE(0 0.1u 1u 1n 1n 9n 1)

* 50 nA more leakage from 2 us, a step rather than a second operating point, because the channel's
* operating point at 50 nA converged only through ngspice's transient fallback, which leaves the
* holder unsettled
Istep 0 strip PWL(0 0 2u 0 2.1u 50n)

.options method=gear
.control
set num_threads=1
save v(fout)

* baseline and gain with no leakage from the operating point, then the baseline settled at 50 nA
alterparam ileak = 0
reset
tran 1n 100u 0 50n
let base0 = -1
let top = -1
let late = -1
let base50 = -1
meas tran base0 avg v(fout) from=0.6u to=1u
meas tran top max v(fout) from=1u to=1.3u
meas tran late avg v(fout) from=80u to=90u
meas tran base50 avg v(fout) from=90u to=100u
if (base0 > 0) & (base50 > 0) & (top > base0)
  let gain = 1000*(top - base0)
  let move_mv = 1000*abs(base50 - base0)
  let drift_mv = 1000*abs(base50 - late)
  let fast_baseline_fc = move_mv/gain
  let b0 = 1000*base0
  let b50 = 1000*base50
  echo "fast_baseline_0na_mv = $&b0"
  echo "fast_baseline_50na_mv = $&b50"
  echo "fast_gain_mv_fc = $&gain"
  echo "fast_drift_mv = $&drift_mv"
  if drift_mv < 0.2
    echo "fast_baseline_fc = $&fast_baseline_fc"
  else
    echo "fast baseline still moving at 100 us"
  end
else
  echo "fast baseline not measured"
end
.endc
.end
