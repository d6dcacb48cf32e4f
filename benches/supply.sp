* supply record

* supply with a 0.1 mV step, and an ac drive that stands for a white noise of 1 uV/sqrt(Hz)
* The noise is integrated from the ac transfer, because a noise diode behind a controlled source
* on vdd left the channel's operating point to ngspice's transient fallback.
.param step=0.1m
Vdd vdd 0 dc {vdd} ac 1 PWL(0 {vdd} 200n {vdd} 201n {vdd+step})
.include $ROOT/benches/channel_bench.spice

* 1 fC of holes for the pulse height
Iq 0 strip PULSE(0 0.1u 1.2u 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1

* output noise from 1 uV/sqrt(Hz) on the supply, 1 kHz to 1 GHz
save v(out)
ac dec 20 1k 1g
let frequency_hz = real(frequency)
let gain2 = mag(v(out))^2
let points = length(frequency_hz)
let strips = 0.5*(gain2[1,points-1] + gain2[0,points-2])*(frequency_hz[1,points-1] - frequency_hz[0,points-2])
let supplynoise = 1e-6*sqrt(mean(strips)*(points - 1))
set supplynoise = "$&supplynoise"

* step response, then the 1 fC pulse
tran 0.1n 1.8u 0 0.2n
meas tran base avg v(out) from=100n to=200n
meas tran rest avg v(out) from=1.0u to=1.2u
meas tran top max v(out) from=1.2u to=1.8u
let height = top - rest
let excursion = abs(v(out) - base)
meas tran swing max excursion from=200n to=1.1u
let step_out_mv_per_mv = swing/0.1m
let step_fc_per_mv = step_out_mv_per_mv/(1000*height)
let supply_enc_e_per_uv = $supplynoise/height*1e-15/1.602176634e-19
let height_mv = 1000*height
echo "height_mv = $&height_mv"
echo "step_out_mv_per_mv = $&step_out_mv_per_mv"
echo "step_fc_per_mv = $&step_fc_per_mv"
echo "supply_enc_e_per_uv = $&supply_enc_e_per_uv"
.endc
.end
