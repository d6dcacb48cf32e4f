* linearity
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

.param qfc=0.5
Iq 0 strip PULSE(0 {qfc*1e-15/10e-9} 100n 1n 1n 9n 1)

.options method=gear
.control
set num_threads=1
save v(out)
compose charges values 0.5 1 2 4 6 8 10 12 15
let heights = charges*0
let count = length(charges)

* pulse height at each charge
let k = 0
while k < count
  let qk = charges[k]
  alterparam qfc = $&qk
  reset
  tran 0.1n 500n 0 0.2n
  meas tran base avg v(out) from=50n to=100n
  meas tran top max v(out) from=100n to=500n
  let const.heights[k] = top - base
  let height_mv = 1000*(top - base)
  echo "charge $&qk fC: height $&height_mv mV"

  * waveform for the datasheet, named by the charge in tenths of a fC
  let tenths = qk*10
  set wavefile = wave_{$&tenths}.txt
  wrdata $wavefile v(out)
  let const.k = k + 1
end

* least-squares line and the largest residual, of the 15 fC height
let q = const.charges
let h = const.heights
let n = length(q)
let qmean = mean(q)
let hmean = mean(h)
let slope = mean((q - qmean)*(h - hmean))/mean((q - qmean)^2)
let offset = hmean - slope*qmean
let residual = abs(h - (offset + slope*q))
let inl_pct = 100*vecmax(residual)/h[n-1]
let gain15_mv_fc = 1000*h[n-1]/15
echo "inl_pct = $&inl_pct"
echo "gain15_mv_fc = $&gain15_mv_fc"
.endc
.end
