* startup

* supply ramp over 1 us; the dc value serves the operating point
Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
.include $ROOT/benches/channel_bench.spice

* A tighter truncation error than the default, because the power-up stopped with timestep too small at ss and cold
.options method=gear trtol=3
.control
set num_threads=1

* settled baseline from the operating point
op
set settled = "$&v(out)"
set fastsettled = "$&v(fout)"

* power-up from zero, coarse steps
save v(out) v(fout)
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

* fast path, fout within 5 mV of its operating point
let fastexcursion = abs(v(fout) - $fastsettled)
let fastleave = -1
meas tran fastleave when fastexcursion=5m cross=last
meas tran fastend find fastexcursion at=600u
if (fastend < 5m) & (fastleave > 0)
  let fast_startup_us = 1e6*fastleave
  echo "fast_startup_us = $&fast_startup_us"
else
  echo "fout not within 5 mV of its operating point at 600 us"
end
.endc
.end
