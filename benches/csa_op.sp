* csa operating point
.include $ROOT/benches/csa_bench.spice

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

* M1's current and the room left to the NMOS cascode when out sits 150 mV below rest
let m1_ma = (@n.xcsa.xm1_1.nsg13_lv_pmos[ids] + @n.xcsa.xm1_2.nsg13_lv_pmos[ids] + @n.xcsa.xm1_3.nsg13_lv_pmos[ids] + @n.xcsa.xm1_4.nsg13_lv_pmos[ids] + @n.xcsa.xm1_5.nsg13_lv_pmos[ids] + @n.xcsa.xm1_6.nsg13_lv_pmos[ids] + @n.xcsa.xm1_7.nsg13_lv_pmos[ids] + @n.xcsa.xm1_8.nsg13_lv_pmos[ids] + @n.xcsa.xm1_9.nsg13_lv_pmos[ids] + @n.xcsa.xm1_10.nsg13_lv_pmos[ids] + @n.xcsa.xm1_11.nsg13_lv_pmos[ids] + @n.xcsa.xm1_12.nsg13_lv_pmos[ids] + @n.xcsa.xm1_13.nsg13_lv_pmos[ids] + @n.xcsa.xm1_14.nsg13_lv_pmos[ids] + @n.xcsa.xm1_15.nsg13_lv_pmos[ids] + @n.xcsa.xm1_16.nsg13_lv_pmos[ids] + @n.xcsa.xm1_17.nsg13_lv_pmos[ids] + @n.xcsa.xm1_18.nsg13_lv_pmos[ids] + @n.xcsa.xm1_19.nsg13_lv_pmos[ids])*1e3
let m3_room_mv = (v(out) - 0.15 - v(xcsa.fold) - @n.xcsa.xm3.nsg13_lv_nmos[vdss])*1e3
echo "m1_ma = $&m1_ma"
echo "m3_room_mv = $&m3_room_mv"

* Print the rest levels and branch currents that the schematics carry
foreach net in out outb b1 b2 pz vgf vco vsink vcascp vload vfold vloadc vfollow nbias
  let level = v({$net})
  echo "{$net}_v = $&level"
end
foreach net gco d1 fold sink load loadc b1s b1t b1d b2a b2b b2s b2t b2d sense hold
  let level = v(xcsa.{$net})
  echo "{$net}_v = $&level"
end
let m6_ma = (@n.xcsa.xm6_1.nsg13_lv_nmos[ids] + @n.xcsa.xm6_2.nsg13_lv_nmos[ids] + @n.xcsa.xm6_3.nsg13_lv_nmos[ids] + @n.xcsa.xm6_4.nsg13_lv_nmos[ids] + @n.xcsa.xm6_5.nsg13_lv_nmos[ids] + @n.xcsa.xm6_6.nsg13_lv_nmos[ids] + @n.xcsa.xm6_7.nsg13_lv_nmos[ids] + @n.xcsa.xm6_8.nsg13_lv_nmos[ids])*1e3
echo "m6_ma = $&m6_ma"
foreach device m2 m4 m4c mb1t mb1a mb1b mb2t mb2a mb2b mfol mfols
  let current = @n.xcsa.x{$device}.nsg13_lv_pmos[ids]*1e6
  echo "{$device}_ua = $&current"
end
foreach device m5 m3 mb1m mb1o mb2fa mb2fb mb2sa mb2sb mb2m mb2o
  let current = @n.xcsa.x{$device}.nsg13_lv_nmos[ids]*1e6
  echo "{$device}_ua = $&current"
end
let mf_na = @n.xfeedback.xmf.nsg13_lv_nmos[ids]*1e9
let mpz_na = (@n.xfeedback.xmpz1.nsg13_lv_nmos[ids] + @n.xfeedback.xmpz2.nsg13_lv_nmos[ids] + @n.xfeedback.xmpz3.nsg13_lv_nmos[ids] + @n.xfeedback.xmpz4.nsg13_lv_nmos[ids] + @n.xfeedback.xmpz5.nsg13_lv_nmos[ids] + @n.xfeedback.xmpz6.nsg13_lv_nmos[ids] + @n.xfeedback.xmpz7.nsg13_lv_nmos[ids] + @n.xfeedback.xmpz8.nsg13_lv_nmos[ids] + @n.xfeedback.xmpz9.nsg13_lv_nmos[ids] + @n.xfeedback.xmpz10.nsg13_lv_nmos[ids])*1e9
echo "mf_na = $&mf_na"
echo "mpz_na = $&mpz_na"
.endc
.end
