* supply record

* supply with a 0.1 mV step and a white noise of 1 uV/sqrt(Hz)
* The noise is the 2qI shot noise of a diode carrying 1 uA, whose DC current a noiseless source
* takes back, across a noiseless 1 kohm, so its density does not depend on temperature.
.param step=0.1m
Vsupply supply 0 dc {vdd} PWL(0 {vdd} 200n {vdd} 201n {vdd+step})
Esupply vdd supply noisy 0 {1e-6/sqrt(2*1.602176634e-19*1e-6)/1e3}
Rnoisy noisy 0 1k noisy=0
Dnoisy noisy cathode dnoisy
Vcathode cathode 0 1
Inoisy noisy 0 1u
.model dnoisy D(IS=1u N=1 XTI=0 EG=0 CJO=0)
.include $ROOT/benches/channel_bench.spice

* 1 fC of holes for the pulse height, also the noise input
Iq 0 strip dc 0 ac 1 PULSE(0 0.1u 1.2u 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1

* output noise from the supply alone, 1 kHz to 1 GHz
noise v(out) Iq dec 20 1k 1g 1
setplot noise2
set supplynoise = "$&onoise_total_dnoisy"

* step response, then the 1 fC pulse
save v(out)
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
