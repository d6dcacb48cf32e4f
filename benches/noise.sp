* noise
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* 1 fC of holes in a 10 ns trapezoid, also the noise input
Iq 0 strip dc 0 ac 1 PULSE(0 0.1u 100n 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1

* output noise, 1 kHz to 1 GHz, with each device's share
noise v(out) Iq dec 20 1k 1g 1
setplot noise2
set onoise = "$&onoise_total"

* device spectra for the contributor list; the per-device totals of OSDI models are wrong in ngspice 45
setplot noise1
set filetype=ascii
write spectra.raw

* pulse height for 1 fC
save v(out)
tran 0.1n 600n 0 0.2n
meas tran base avg v(out) from=50n to=100n
meas tran top max v(out) from=100n to=600n
let height = top - base
let height_mv = 1000*height
let enc_e = $onoise/height*1e-15/1.602176634e-19
echo "height_mv = $&height_mv"
echo "enc_e = $&enc_e"
echo "height_v = $&height" > height.txt
.endc
.end
