* baseline
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

.options method=gear
.control
set num_threads=1
save v(out)

* short transient from the operating point, with its drift
tran 1n 2u 0 5n
meas tran early avg v(out) from=0.5u to=1u
meas tran late avg v(out) from=1.5u to=2u
let baseline_mv = 1000*late
let drift_mv = 1000*abs(late - early)
echo "baseline_mv = $&baseline_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
