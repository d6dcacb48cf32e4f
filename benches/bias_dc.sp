* bias dc
.param ibias=10u

* supply, with a separate source for the bias cell so that its current can be read
Vdd vdd 0 {vdd}
Vddb vdd vddb 0

* bench reference current with its source resistance
Iref vddb ibias {ibias}
Rref vddb ibias 10meg

Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vddc 0 bias
Vmeas vdd vddc 0

.control
set num_threads=1
op
let bias_ua = i(vmeas)*1e6

* smallest drain-source voltage above saturation, every copy, cascode and replica
* Diode-connected devices are left out, since their drain sits at their gate.
set devices = ( xbias.xmnmaster.nsg13_lv_nmos xbias.xmnmasterc.nsg13_lv_nmos xbias.xmnload.nsg13_lv_nmos xbias.xmnloadc.nsg13_lv_nmos xbias.xmnloadref.nsg13_lv_nmos xbias.xmnloadrefc.nsg13_lv_nmos )
set devices = ( $devices xbias.xmnfollow.nsg13_lv_nmos xbias.xmnfollowc.nsg13_lv_nmos xbias.xmncascp.nsg13_lv_nmos xbias.xmnshift.nsg13_lv_nmos xbias.xmpnbias.nsg13_lv_pmos xbias.xmpsink.nsg13_lv_pmos )
set devices = ( $devices xbias.xmpvgf.nsg13_lv_pmos xbias.xmpshift.nsg13_lv_pmos xbias.xmpco.nsg13_lv_pmos xbias.xmsinkc.nsg13_lv_nmos xbias.xmcoc_1.nsg13_lv_nmos xbias.xmcoc_2.nsg13_lv_nmos )
set devices = ( $devices xbias.xmcoc_3.nsg13_lv_nmos xbias.xmcoc_4.nsg13_lv_nmos xbias.xmcoc_5.nsg13_lv_nmos xbias.xmcoc_6.nsg13_lv_nmos xbias.xmshifta.nsg13_lv_nmos )
let satmin = 10
set satdevice = none
foreach device $devices
  let margin = @n.{$device}[vds] - @n.{$device}[vdss]
  if margin < satmin
    let satmin = margin
    set satdevice = $device
  end
end
let bias_sat_margin_mv = satmin*1e3
echo "bias_sat_margin_mv = $&bias_sat_margin_mv"
echo "smallest saturation margin in $satdevice"
echo "vgf_v = $&v(vgf)"
echo "vref_v = $&v(vref)"
echo "vbl_v = $&v(vbl)"
echo "nbias_v = $&v(nbias)"
echo "vsink_v = $&v(vsink)"
echo "vfold_v = $&v(vfold)"
echo "vcascp_v = $&v(vcascp)"
echo "vload_v = $&v(vload)"
echo "vloadc_v = $&v(vloadc)"
echo "bias_ua = $&bias_ua"

* Print the branch currents and node levels for the schematic
foreach device mref mnmaster mnload mnloadref mnfollow mncascp mnshift mncasc mnbias mcor msinkr msinkc mshifta mshiftb
  let current = 1e6*@n.xbias.x{$device}.nsg13_lv_nmos[ids]
  echo "{$device}_ua = $&current"
end
foreach device mpmaster mpnbias mpsink mpvgf mpshift mpco mpfollow mloadr m1c
  let current = 1e6*@n.xbias.x{$device}.nsg13_lv_pmos[ids]
  echo "{$device}_ua = $&current"
end
let m1r = 0
let k = 1
while k <= 21
  let m1r = m1r + 1e6*@n.xbias.xm1r_{$&k}.nsg13_lv_pmos[ids]
  let k = k + 1
end
echo "m1r_ua = $&m1r"
let mcoc = 0
let k = 1
while k <= 6
  let mcoc = mcoc + 1e6*@n.xbias.xmcoc_{$&k}.nsg13_lv_nmos[ids]
  let k = k + 1
end
echo "mcoc_ua = $&mcoc"
let mf = 0
let k = 1
while k <= 20
  let mf = mf + 1e6*@n.xbias.xmf{$&k}.nsg13_lv_nmos[ids]
  let k = k + 1
end
echo "mf_ua = $&mf"
foreach resistor rncasc rvbl1 rfoldt
  let current = 1e6*abs(@n.xbias.x{$resistor}.nr1[ibody])
  echo "{$resistor}_ua = $&current"
end
echo "ibias_v = $&v(ibias)"
echo "vco_v = $&v(vco)"
echo "vfollow_v = $&v(vfollow)"
foreach node ncasc ncascm pmasterc pref loadc loadg loadr loadrefc followc cascps cascpd sinkg sinkr sinkc nbiasd vgfd outr shifta shifty foldd
  let level = v(xbias.{$node})
  echo "{$node}_v = $&level"
end
.endc
.end
