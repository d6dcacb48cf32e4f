* pulse
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 4 fC of holes in 0.5 ns, so the peak is timed from a charge that comes at once
.param qfc=4
Iq 0 strip PULSE(0 {qfc*1e-15/0.5e-9} 100n 0.2n 0.2n 0.3n 1)

.options method=gear
.control
set num_threads=1
save v(out)
tran 0.1n 600n 0 0.2n

* baseline, peak and its time
meas tran base avg v(out) from=50n to=100n
meas tran top max v(out) from=100n to=600n
let slope = deriv(v(out))
meas tran tpeak when slope=0 fall=1 from=130n

let pulse_mv = 1000*(top - base)
let gain_mv_fc = pulse_mv/4
let peaking_ns = 1e9*(tpeak - 100n)
echo "baseline_v = $&base"
echo "pulse_mv = $&pulse_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "peaking_ns = $&peaking_ns"

* waveform for the datasheet
wrdata pulse.txt v(out)
.endc
.end
