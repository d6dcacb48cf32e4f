* threshold
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 1 fC in a 10 ns trapezoid at 100 ns, removed for the threshold ramp
.param qfc=1
Iq 0 strip PULSE(0 {qfc*1e-15/10e-9} 100n 1n 1n 9n 1)

* threshold ramp, a falling current into vth through the 10 kohm line
.param fall=0
Iramp 0 vth PWL(0 0 100n 0 1.1u {-fall/10k})

.options method=gear
.control
set num_threads=1
save v(fout) v(hit) v(vth) v(vdd) v(xchannel.vbl)

* measure the fast baseline and gain with 1 fC
tran 0.1n 400n 0 0.5n
meas tran supply avg v(vdd) from=50n to=100n
meas tran base avg v(fout) from=50n to=100n
meas tran top max v(fout) from=100n to=400n
meas tran level avg v(xchannel.vbl) from=50n to=100n
let gain = top - base
let half = 0.5*supply
set half = "$&half"
set gain = "$&gain"
set base = "$&base"
set level = "$&level"
let fast_gain_mv_fc = 1000*gain
let fast_baseline_mv = 1000*(base - level)
echo "fast_gain_mv_fc = $&fast_gain_mv_fc"
echo "fast_baseline_mv = $&fast_baseline_mv"

* ramp the threshold down through the fast baseline, 60 mV in 1 us, with no charge
* The comparator's delay on this ramp puts the trip under 1 mV late in every sample, which leaves the spread alone.
* Parameters alone change between the runs, because an altered PWL source left the next
* operating point to a transient one in a mismatch sample.
let start = base - level + 30m
alterparam vthstep = $&start
alterparam fall = 60m
alterparam qfc = 0
reset
tran 0.5n 1.1u 0 1n
let idle = 1
let rest = -1
let trip = -1
meas tran idle max v(hit) from=50n to=100n
meas tran rest avg v(fout) from=50n to=100n
meas tran trip find v(vth) when v(hit)=$half rise=1 from=100n
if (trip > 0) & (idle < $half) & (abs(rest - $base) < 1m)
  let threshold_fc = 1.5 + ($level - trip)/$gain
  echo "threshold_fc = $&threshold_fc"
else
  echo "hit did not trip on the threshold ramp, or fout left its baseline"
end
.endc
.end
