* leakage record
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

.param qfc=0.5
Iq 0 strip PULSE(0 {qfc*1e-15/10e-9} 100n 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1
save v(out)
compose leakages values 0 5n 50n
compose labels values 0 5 50
compose charges values 0.5 1 2 4 6 8 10 12 15
let heights = charges*0
let count = length(charges)
let base4 = 0
let gain4 = 0

* baseline, gain and linearity at each leakage current
let j = 0
while j < length(leakages)
  let leak = leakages[j]
  let label = labels[j]
  alterparam ileak = $&leak
  let k = 0
  while k < count
    let qk = const.charges[k]
    alterparam qfc = $&qk
    reset
    tran 0.1n 500n 0 0.2n
    meas tran base avg v(out) from=50n to=100n
    meas tran top max v(out) from=100n to=500n
    let const.heights[k] = top - base
    if k = 3
      let const.gain4 = 1000*(top - base)/4
      let const.base4 = 1000*base
    end
    let const.k = k + 1
  end

  * best-fit line of the nine heights and its largest residual, of the 15 fC height
  let q = const.charges
  let h = const.heights
  let qmean = mean(q)
  let hmean = mean(h)
  let slope = mean((q - qmean)*(h - hmean))/mean((q - qmean)^2)
  let residual = abs(h - (hmean + slope*(q - qmean)))
  let inl = 100*vecmax(residual)/h[length(h)-1]
  let baseline = const.base4
  let gain = const.gain4
  echo "leakage $&label nA: baseline $&baseline mV, gain $&gain mV/fC, INL $&inl %"
  echo "baseline_$&label{}na_mv = $&baseline"
  echo "gain_$&label{}na_mv_fc = $&gain"
  echo "inl_$&label{}na_pct = $&inl"
  let const.j = j + 1
end
.endc
.end
