* threshold
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 1 fC in a 10 ns trapezoid at 100 ns, for the fast baseline and gain
Iq 0 strip PULSE(0 0.1u 100n 1n 1n 9n 1)

* threshold ramp from 1.2 us, a falling current into vth through the 10 kohm line that takes vth
* from vthstep above vbl down by 120 mV in 1.2 us
* One transient holds both steps, because a second operating point in a mismatch sample
* sometimes converged only through ngspice's transient fallback, with fout off its baseline.
Iramp 0 vth PWL(0 0 1.2u 0 2.4u -12u)

.options method=gear
.control
set num_threads=1
save v(fout) v(hit) v(vth) v(vdd) v(xchannel.vbl)
tran 0.5n 2.4u 0 1n

* fast baseline and gain from 1 fC
meas tran supply avg v(vdd) from=50n to=100n
meas tran base avg v(fout) from=50n to=100n
meas tran top max v(fout) from=100n to=400n
meas tran level avg v(xchannel.vbl) from=50n to=100n
let gain = top - base
let half = 0.5*supply
let fast_gain_mv_fc = 1000*gain
let fast_baseline_mv = 1000*(base - level)
echo "fast_gain_mv_fc = $&fast_gain_mv_fc"
echo "fast_baseline_mv = $&fast_baseline_mv"

* threshold where hit trips on the ramp, the baseline back and hit low before it
* The comparator's delay on this ramp puts the trip under 1 mV late in every sample, which leaves the spread alone.
let idle = 1
let rest = -1
let trip = -1
meas tran idle max v(hit) from=1.1u to=1.2u
meas tran rest avg v(fout) from=1.1u to=1.2u
meas tran trip find v(vth) when v(hit)=$&half rise=1 from=1.2u
if (trip > 0) & (idle < half) & (abs(rest - base) < 1m) & (gain > 0)
  let threshold_fc = 1.5 + (level - trip)/gain
  echo "threshold_fc = $&threshold_fc"
else
  echo "hit did not trip on the threshold ramp, or fout had not returned to its baseline"
end
.endc
.end
