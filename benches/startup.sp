* startup

* supply ramp over 1 us; the dc value serves the operating point
Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
.include $ROOT/benches/channel_bench.spice

.options method=gear
.control
set num_threads=1

* settled baseline from the operating point
op
set settled = "$&v(out)"

* power-up from zero, coarse steps
save v(out)
tran 20n 600u 0 50n uic
let excursion = abs(v(out) - $settled)
meas tran tleave when excursion=2m cross=last
meas tran endexcursion find excursion at=600u
let startup_us = 1e6*tleave
if endexcursion < 2m
  echo "startup_us = $&startup_us"
else
  echo "out not within 2 mV of its operating point at 600 us"
end
.endc
.end
