* recovery
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 15 fC of holes in a 10 ns trapezoid
Iq 0 strip PULSE(0 1.5u 100n 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1
save v(out) v(xchannel.vrefbuf)
tran 0.5n 6u 0 2n

* last time out leaves a 1 % band about its baseline
meas tran base avg v(out) from=50n to=100n
meas tran top max v(out) from=100n to=1u
let band = 0.01*(top - base)
let excursion = abs(v(out) - base)
meas tran tleave when excursion=band cross=last
meas tran endexcursion find excursion at=6u
* disturbance of the buffered vref, which integrator2's difference amplifier subtracts
meas tran vrefrest avg v(xchannel.vrefbuf) from=50n to=100n
let vrefshift = abs(v(xchannel.vrefbuf) - vrefrest)
meas tran vrefpeak max vrefshift from=100n to=6u
let vref_step_mv = 1000*vrefpeak
echo "vref_step_mv = $&vref_step_mv"

* largest excursion from 0.5 to 1 us, in percent of the peak
meas tran tailmax max excursion from=500n to=1u
let tail_pct = 100*tailmax/(top - base)
echo "tail_pct = $&tail_pct"

let recovery_us = 1e6*(tleave - 100n)
let band_mv = 1000*band
if endexcursion < band
  echo "recovery_us = $&recovery_us"
else
  echo "out still outside the 1 % band at 6 us"
end
echo "band_mv = $&band_mv"
.endc
.end
