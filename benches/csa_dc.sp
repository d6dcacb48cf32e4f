* csa dc levels and steps
.param qsmall=4f qlarge=15f tsmall=2u tlarge=5u
.include $ROOT/benches/csa_bench.spice

* hole charge into the strip node, 10 ns with 1 ns edges
Iqsmall 0 strip pulse(0 {qsmall/10n} {tsmall} 1n 1n 9n 1)
Iqlarge 0 strip pulse(0 {qlarge/10n} {tlarge} 1n 1n 9n 1)

* input capacitance probe: out held at ac ground only for the ac run
.param chold=1e-18
Chold out 0 {chold}
Iprobe 0 in dc 0 ac 1

.control
set num_threads=1
save v(in) v(out) v(vref) v(xcsa.fold) v(pz) i(vcsa)
tran 0.5n 8u 0 1n

* rest levels just before the first charge
meas tran in_v avg v(in) from=1.5u to=1.95u
meas tran out_v avg v(out) from=1.5u to=1.95u
meas tran vref_v avg v(vref) from=1.5u to=1.95u
meas tran fold_v avg v(xcsa.fold) from=1.5u to=1.95u
meas tran pz_v avg v(pz) from=1.5u to=1.95u
meas tran csa_a avg i(vcsa) from=1.5u to=1.95u
meas tran out_early avg v(out) from=0.5u to=0.6u
meas tran base_large avg v(out) from=4.8u to=4.95u

* steps, the 4 fC one read 40 ns after the charge starts, and the lowest output
meas tran at_small find v(out) at=2.04u
meas tran low_large min v(out) from=5u to=5.5u
meas tran pz_low min v(pz) from=5u to=5.5u

let vref_in_mv = (vref_v - in_v)*1e3
let csa_ma = csa_a*1e3
let step4_mv = (out_v - at_small)*1e3
let step15_mv = (base_large - low_large)*1e3
let drift_mv = (out_v - out_early)*1e3
let mpz_room_v = pz_low - low_large

echo "in_v = $&in_v"
echo "out_v = $&out_v"
echo "vref_in_mv = $&vref_in_mv"
echo "fold_v = $&fold_v"
echo "csa_ma = $&csa_ma"
echo "step4_mv = $&step4_mv"
echo "step15_mv = $&step15_mv"
echo "out_min_v = $&low_large"
echo "drift_mv = $&drift_mv"
echo "mpz_room_v = $&mpz_room_v"

* total input capacitance CT at 1 MHz, with out held at ac ground
alterparam chold=1
reset
ac lin 1 1meg 1meg
let ct_pf = 1e12/(2*pi*1e6*abs(v(in)))
echo "ct_pf = $&ct_pf"
.endc
.end
