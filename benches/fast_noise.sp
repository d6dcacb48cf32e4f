* fast noise
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 1 fC of holes in a 10 ns trapezoid, also the noise input
Iq 0 strip dc 0 ac 1 PULSE(0 0.1u 100n 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1

* noise at fout, 1 kHz to 1 GHz
noise v(fout) Iq dec 20 1k 1g 1
setplot noise2
set sigma = "$&onoise_total"
setplot noise1
let density = onoise_spectrum^2
let f = real(frequency)
let power = integ(density)
let moment = integ(f*f*density)
let last = length(f) - 1
let f0 = sqrt(moment[last]/power[last])
set f0 = "$&f0"

* height of the 1 fC pulse
save v(fout)
tran 0.1n 400n 0 0.2n
let base = -1
let top = -1
meas tran base avg v(fout) from=60n to=100n
meas tran top max v(fout) from=100n to=400n
if (base > 0) & (top > base)
  let sigma = $sigma
  let f0 = $f0
  let height = top - base
  let fast_height_mv = 1000*height
  let fast_sigma_mv = 1000*sigma
  let fast_enc_e = sigma/height*1e-15/1.602176634e-19

  * Rice's rate of upward crossings 1.5 fC above the baseline
  let level = 1.5*height
  let noise_hits_hz = f0*exp(-level^2/(2*sigma^2))
  let f0_mhz = f0/1e6
  echo "fast_height_mv = $&fast_height_mv"
  echo "fast_sigma_mv = $&fast_sigma_mv"
  echo "fast_enc_e = $&fast_enc_e"
  echo "rms_frequency_mhz = $&f0_mhz"
  echo "The noise-hit rate is an estimate from .noise (Rice), not a count of transient crossings."
  echo "noise_hits_hz = $&noise_hits_hz"
else
  echo "fast pulse height not measured"
end
.endc
.end
