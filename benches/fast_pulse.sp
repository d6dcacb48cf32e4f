* fast pulse
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 1 fC at 100 ns and 4 fC at 1.1 us of holes, each in a 10 ns trapezoid
Iq1 0 strip PULSE(0 0.1u 100n 1n 1n 9n 1)
Iq4 0 strip PULSE(0 0.4u 1100n 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1
save v(fout)
tran 0.1n 1.4u 0 0.2n

* baseline before each pulse, then the peak and its time
let base1 = -1
let top1 = -1
let base4 = -1
let top4 = -1
let t4 = -1
meas tran base1 avg v(fout) from=60n to=100n
meas tran top1 max v(fout) from=100n to=400n
meas tran base4 avg v(fout) from=1060n to=1100n
meas tran top4 max v(fout) from=1100n to=1400n
let slope = deriv(v(fout))
meas tran t4 when slope=0 fall=1 from=1110n
if (base1 > 0) & (top1 > base1) & (base4 > 0) & (top4 > base4) & (t4 > 1100n)
  let fast_baseline_v = base4
  let fast_gain_mv_fc = 1000*(top1 - base1)
  let fast_pulse_mv = 1000*(top4 - base4)
  let fast_peaking_ns = 1e9*(t4 - 1100n)
  echo "fast_baseline_v = $&fast_baseline_v"
  echo "fast_gain_mv_fc = $&fast_gain_mv_fc"
  echo "fast_pulse_mv = $&fast_pulse_mv"
  echo "fast_peaking_ns = $&fast_peaking_ns"
else
  echo "fast pulse not measured"
end
.endc
.end
