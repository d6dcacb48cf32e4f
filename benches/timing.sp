* timing
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

* charge in a 10 ns trapezoid at 100 ns, also the noise input
.param qfc=1
Iq 0 strip dc 0 ac 1 PULSE(0 {qfc*1e-15/10e-9} 100n 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1
save v(fout) v(hit) v(vth) v(vdd) v(xchannel.vbl)

* fast baseline and gain from 1 fC
tran 0.1n 400n 0 0.5n
meas tran supply avg v(vdd) from=50n to=100n
meas tran base avg v(fout) from=50n to=100n
meas tran top max v(fout) from=100n to=400n
meas tran level avg v(xchannel.vbl) from=50n to=100n
let gain = top - base
let step = base + 1.5*gain - level
let half = 0.5*supply
set half = "$&half"
let fast_gain_mv_fc = 1000*gain
let vth_step_mv = 1000*step
echo "fast_gain_mv_fc = $&fast_gain_mv_fc"
echo "vth_step_mv = $&vth_step_mv"

* threshold at 1.5 fC above the fast baseline
alterparam vthstep = $&step
set first = 1
set last = 0
set missing = 0
foreach charge 2 3 4 6 10 15
  alterparam qfc = $charge
  reset
  tran 0.1n 400n 0 0.2n
  let idle = 1
  let rising = -1
  meas tran idle max v(hit) from=50n to=100n
  meas tran rising when v(hit)=$half rise=1 from=100n
  if (rising > 0) & (idle < $half)
    let delay_ns = 1e9*(rising - 100n)
    echo "hit_{$charge}fc_ns = $&delay_ns"
    let earliest = $first
    let latest = $last
    if rising < earliest
      set first = "$&rising"
    end
    if rising > latest
      set last = "$&rising"
    end
  else
    echo "no hit edge for $charge fC"
    set missing = 1
  end

  * slope of fout where it crosses the threshold at 4 fC
  if $charge = 4
    let slope = deriv(v(fout))
    let crossing = -1
    meas tran crossing when v(fout)=v(vth) rise=1 from=100n
    if crossing > 0
      meas tran steepness find slope at=$&crossing
      set steepness = "$&steepness"
    else
      set steepness = 0
    end
  end
end
if $missing = 0
  let walk_ns = 1e9*($last - $first)
  echo "walk_ns = $&walk_ns"
end

* rms noise at fout over the slope at the crossing, an estimate because the transient is noiseless
noise v(fout) Iq dec 20 1k 1g
let rms = onoise_total
if $steepness > 0
  let jitter_ns = 1e9*rms/$steepness
  let fast_noise_mv = 1000*rms
  echo "jitter_ns is an estimate from .noise: rms noise at fout over the slope of fout at the threshold"
  echo "fast_noise_mv = $&fast_noise_mv"
  echo "jitter_ns = $&jitter_ns"
else
  echo "fout does not cross the threshold at 4 fC"
end
.endc
.end
