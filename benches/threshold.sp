* threshold
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 1 fC in a 10 ns trapezoid at 100 ns, removed for the threshold ramp
.param qfc=1
Iq 0 strip PULSE(0 {qfc*1e-15/10e-9} 100n 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1
save v(fout) v(hit) v(vth) v(vdd) v(xchannel.vbl)

* fast baseline and gain from 1 fC
tran 0.1n 400n 0 0.5n
meas tran supply avg v(vdd) from=50n to=100n
meas tran base avg v(fout) from=50n to=100n
meas tran top max v(fout) from=100n to=400n
meas tran level avg v(xchannel.vbl) from=50n to=100n
let gain = top - base
let half = 0.5*supply
set half = "$&half"
set gain = "$&gain"
set level = "$&level"
let fast_gain_mv_fc = 1000*gain
let fast_baseline_mv = 1000*(base - level)
echo "fast_gain_mv_fc = $&fast_gain_mv_fc"
echo "fast_baseline_mv = $&fast_baseline_mv"

* ramp the threshold down through the fast baseline, 60 mV in 1 us, with no charge
let start = base - level + 30m
let finish = base - level - 30m
alterparam qfc = 0
reset
alter @vthstep[pwl] = [ 0 $&start 100n $&start 1.1u $&finish ]
tran 0.5n 1.1u 0 1n
let idle = 1
let trip = -1
meas tran idle max v(hit) from=50n to=100n
meas tran trip find v(vth) when v(hit)=$half rise=1 from=100n
if (trip > 0) & (idle < $half)
  let threshold_fc = 1.5 + ($level - trip)/$gain
  echo "threshold_fc = $&threshold_fc"
else
  echo "hit did not trip on the threshold ramp"
end
.endc
.end
