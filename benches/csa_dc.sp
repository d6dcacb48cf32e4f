* csa dc levels and steps
.param qsmall=4f qlarge=15f tsmall=2u tlarge=5u

* supplies, the CSA on its own source so that its current can be read
Vdd vdd 0 {vdd}
Vcsa vdd vddcsa 0

* reference current with its source resistance
Iref vdd ibias 10u
Rref vdd ibias 10meg

Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vdd 0 bias
Xcsa in out outb b1 b1 b2 b2 vsink vcascp vload vfold vloadc vfollow vco nbias vddcsa 0 csa
Xfeedback in out pz vgf 0 feedback

* strip with its bias resistor, leakage and series resistors
.include $ROOT/benches/detector.spice
Xdet strip in vref detector

* hole charge into the strip node, 10 ns with 1 ns edges
Iqsmall 0 strip pulse(0 {qsmall/10n} {tsmall} 1n 1n 9n 1)
Iqlarge 0 strip pulse(0 {qlarge/10n} {tlarge} 1n 1n 9n 1)

* shaper stand-in at pz: 1 pF from out, 21 kohm into a virtual ground at vref
Cpz outb pz 1p
Rd pz dground 21k
Edground dground 0 vref 0 1

* input capacitance probe: out held at ac ground only for the ac run
.param chold=1e-18
Chold out 0 {chold}
Iprobe 0 in dc 0 ac 1

* guess for the operating point at in and vref, which otherwise fails to converge at some corners
.nodeset v(in)={vdd-0.385} v(vref)={vdd-0.385}

.control
set num_threads=1
* smallest drain-source voltage above saturation at rest, signal path and feedback
* The booster mirror diodes are left out, since their drain sits at their gate.
op
set devices = ( xcsa.xm1_1.nsg13_lv_pmos xcsa.xm1_2.nsg13_lv_pmos xcsa.xm1_3.nsg13_lv_pmos xcsa.xm1_4.nsg13_lv_pmos xcsa.xm1_5.nsg13_lv_pmos xcsa.xm1_6.nsg13_lv_pmos xcsa.xm1_7.nsg13_lv_pmos xcsa.xm1_8.nsg13_lv_pmos xcsa.xm1_9.nsg13_lv_pmos xcsa.xm1_10.nsg13_lv_pmos xcsa.xm1_11.nsg13_lv_pmos xcsa.xm1_12.nsg13_lv_pmos xcsa.xm1_13.nsg13_lv_pmos xcsa.xm1_14.nsg13_lv_pmos xcsa.xm1_15.nsg13_lv_pmos xcsa.xm1_16.nsg13_lv_pmos xcsa.xm1_17.nsg13_lv_pmos xcsa.xm1_18.nsg13_lv_pmos xcsa.xm1_19.nsg13_lv_pmos )
set devices = ( $devices xcsa.xm2.nsg13_lv_pmos xcsa.xm4.nsg13_lv_pmos xcsa.xm4c.nsg13_lv_pmos xcsa.xmfol.nsg13_lv_pmos xcsa.xmfols.nsg13_lv_pmos )
set devices = ( $devices xcsa.xmb1t.nsg13_lv_pmos xcsa.xmb1a.nsg13_lv_pmos xcsa.xmb1b.nsg13_lv_pmos xcsa.xmb2t.nsg13_lv_pmos xcsa.xmb2a.nsg13_lv_pmos xcsa.xmb2b.nsg13_lv_pmos )
set devices = ( $devices xcsa.xm6_1.nsg13_lv_nmos xcsa.xm6_2.nsg13_lv_nmos xcsa.xm6_3.nsg13_lv_nmos xcsa.xm6_4.nsg13_lv_nmos xcsa.xm6_5.nsg13_lv_nmos xcsa.xm6_6.nsg13_lv_nmos xcsa.xm6_7.nsg13_lv_nmos xcsa.xm6_8.nsg13_lv_nmos xcsa.xm5.nsg13_lv_nmos xcsa.xm3.nsg13_lv_nmos xcsa.xmb1o.nsg13_lv_nmos xcsa.xmb2fa.nsg13_lv_nmos )
set devices = ( $devices xcsa.xmb2fb.nsg13_lv_nmos xcsa.xmb2sa.nsg13_lv_nmos xcsa.xmb2sb.nsg13_lv_nmos xcsa.xmb2o.nsg13_lv_nmos )
set devices = ( $devices xfeedback.xmf.nsg13_lv_nmos xfeedback.xmpz1.nsg13_lv_nmos xfeedback.xmpz2.nsg13_lv_nmos xfeedback.xmpz3.nsg13_lv_nmos xfeedback.xmpz4.nsg13_lv_nmos xfeedback.xmpz5.nsg13_lv_nmos )
set devices = ( $devices xfeedback.xmpz6.nsg13_lv_nmos xfeedback.xmpz7.nsg13_lv_nmos xfeedback.xmpz8.nsg13_lv_nmos xfeedback.xmpz9.nsg13_lv_nmos xfeedback.xmpz10.nsg13_lv_nmos )
let satmin = 10
set satdevice = none
foreach device $devices
  let margin = @n.{$device}[vds] - @n.{$device}[vdss]
  if margin < satmin
    let satmin = margin
    set satdevice = $device
  end
end
let sat_margin_mv = satmin*1e3
echo "sat_margin_mv = $&sat_margin_mv"
echo "smallest saturation margin in $satdevice"

save v(in) v(out) v(vref) v(xcsa.fold) v(pz) i(vcsa) @n.xcsa.xm1_1.nsg13_lv_pmos[ids] @n.xcsa.xm1_2.nsg13_lv_pmos[ids] @n.xcsa.xm1_3.nsg13_lv_pmos[ids] @n.xcsa.xm1_4.nsg13_lv_pmos[ids] @n.xcsa.xm1_5.nsg13_lv_pmos[ids] @n.xcsa.xm1_6.nsg13_lv_pmos[ids] @n.xcsa.xm1_7.nsg13_lv_pmos[ids] @n.xcsa.xm1_8.nsg13_lv_pmos[ids] @n.xcsa.xm1_9.nsg13_lv_pmos[ids] @n.xcsa.xm1_10.nsg13_lv_pmos[ids] @n.xcsa.xm1_11.nsg13_lv_pmos[ids] @n.xcsa.xm1_12.nsg13_lv_pmos[ids] @n.xcsa.xm1_13.nsg13_lv_pmos[ids] @n.xcsa.xm1_14.nsg13_lv_pmos[ids] @n.xcsa.xm1_15.nsg13_lv_pmos[ids] @n.xcsa.xm1_16.nsg13_lv_pmos[ids] @n.xcsa.xm1_17.nsg13_lv_pmos[ids] @n.xcsa.xm1_18.nsg13_lv_pmos[ids] @n.xcsa.xm1_19.nsg13_lv_pmos[ids] @n.xcsa.xm3.nsg13_lv_nmos[vdss]
tran 0.5n 8u 0 1n

* rest levels just before the first charge
meas tran in_v avg v(in) from=1.5u to=1.95u
meas tran out_v avg v(out) from=1.5u to=1.95u
meas tran vref_v avg v(vref) from=1.5u to=1.95u
meas tran fold_v avg v(xcsa.fold) from=1.5u to=1.95u
meas tran pz_v avg v(pz) from=1.5u to=1.95u
let m1_ids = @n.xcsa.xm1_1.nsg13_lv_pmos[ids] + @n.xcsa.xm1_2.nsg13_lv_pmos[ids] + @n.xcsa.xm1_3.nsg13_lv_pmos[ids] + @n.xcsa.xm1_4.nsg13_lv_pmos[ids] + @n.xcsa.xm1_5.nsg13_lv_pmos[ids] + @n.xcsa.xm1_6.nsg13_lv_pmos[ids] + @n.xcsa.xm1_7.nsg13_lv_pmos[ids] + @n.xcsa.xm1_8.nsg13_lv_pmos[ids] + @n.xcsa.xm1_9.nsg13_lv_pmos[ids] + @n.xcsa.xm1_10.nsg13_lv_pmos[ids] + @n.xcsa.xm1_11.nsg13_lv_pmos[ids] + @n.xcsa.xm1_12.nsg13_lv_pmos[ids] + @n.xcsa.xm1_13.nsg13_lv_pmos[ids] + @n.xcsa.xm1_14.nsg13_lv_pmos[ids] + @n.xcsa.xm1_15.nsg13_lv_pmos[ids] + @n.xcsa.xm1_16.nsg13_lv_pmos[ids] + @n.xcsa.xm1_17.nsg13_lv_pmos[ids] + @n.xcsa.xm1_18.nsg13_lv_pmos[ids] + @n.xcsa.xm1_19.nsg13_lv_pmos[ids]
meas tran m1_a avg m1_ids from=1.5u to=1.95u
meas tran csa_a avg i(vcsa) from=1.5u to=1.95u
meas tran out_early avg v(out) from=0.5u to=0.6u
meas tran base_large avg v(out) from=4.8u to=4.95u
meas tran m3_vdsat avg @n.xcsa.xm3.nsg13_lv_nmos[vdss] from=1.5u to=1.95u

* steps, the 4 fC one read 40 ns after the charge starts, and the lowest output
meas tran at_small find v(out) at=2.04u
meas tran low_large min v(out) from=5u to=5.5u
meas tran pz_low min v(pz) from=5u to=5.5u

let vref_in_mv = (vref_v - in_v)*1e3
let m1_ma = m1_a*1e3
let csa_ma = csa_a*1e3
let step4_mv = (out_v - at_small)*1e3
let step15_mv = (base_large - low_large)*1e3
let drift_mv = (out_v - out_early)*1e3
let mpz_room_v = pz_low - low_large

* room left to the NMOS cascode when out sits 150 mV below rest
let m3_room_mv = (out_v - 0.15 - fold_v - m3_vdsat)*1e3
echo "in_v = $&in_v"
echo "out_v = $&out_v"
echo "vref_in_mv = $&vref_in_mv"
echo "fold_v = $&fold_v"
echo "m1_ma = $&m1_ma"
echo "csa_ma = $&csa_ma"
echo "step4_mv = $&step4_mv"
echo "step15_mv = $&step15_mv"
echo "out_min_v = $&low_large"
echo "drift_mv = $&drift_mv"
echo "mpz_room_v = $&mpz_room_v"
echo "m3_room_mv = $&m3_room_mv"

* total input capacitance CT at 1 MHz, with out held at ac ground
alterparam chold=1
reset
ac lin 1 1meg 1meg
let ct_pf = 1e12/(2*pi*1e6*abs(v(in)))
echo "ct_pf = $&ct_pf"
.endc
.end
