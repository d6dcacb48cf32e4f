* power
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

.options method=gear
.control
set num_threads=1
save i(Vdd) v(vdd)

* short transient from the operating point, with its drift
tran 1n 2u 0 5n
meas tran early avg i(Vdd) from=0.5u to=1u
meas tran late avg i(Vdd) from=1.5u to=2u
meas tran supply avg v(vdd) from=1.5u to=2u
let power_mw = -1000*late*supply
let drift_uw = 1e6*abs(late - early)*supply
echo "power_mw = $&power_mw"
echo "drift_uw = $&drift_uw"
.endc
.end
