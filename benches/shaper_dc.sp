* shaper saturation at the channel operating point
Vdd vdd 0 {vdd}
.include $ROOT/benches/channel_bench.spice

.control
set num_threads=1
op

* List the devices of the op-amps, the buffers and the vbl level shifter
set nmos = ( xintegrator2.xshiftref )
set pmos = ( xintegrator2.xpdiode xintegrator2.xpsource1 xintegrator2.xpsource2 xintegrator2.xfollow1 xintegrator2.xfollow2 )
* Give each amplifier its count of tail and sink copies, in the order of the list below
* The vbl buffer sinks its output current through a resistor.
compose tails values 10 10 6 3
compose sinks values 12 12 8 0
let index = 0
foreach amp xintegrator1.xamp xintegrator2.xamp xintegrator2.xrefbuf xintegrator2.xblbuf
  set nmos = ( $nmos {$amp}.xinn {$amp}.xinp )
  set pmos = ( $pmos {$amp}.xload1 {$amp}.xload2 {$amp}.xdrive )
  let k = 1
  while k <= tails[index]
    set nmos = ( $nmos {$amp}.xtail{$&k} )
    let k = k + 1
  end
  let k = 1
  while k <= sinks[index]
    set nmos = ( $nmos {$amp}.xsink{$&k} )
    let k = k + 1
  end
  let index = index + 1
end

* Find the device with the least drain-source voltage above saturation
* PSP reports vds and vdss as magnitudes for both polarities.
* A room that is not a number counts as not checked, so a failed operating point prints no figure.
let least = 1
set worst = none
let checked = 0
foreach dev $nmos
  let room = @n.xchannel.{$dev}.nsg13_lv_nmos[vds] - @n.xchannel.{$dev}.nsg13_lv_nmos[vdss]
  if abs(room) < 10
    let checked = checked + 1
  end
  if room < least
    let least = room
    set worst = $dev
  end
end
foreach dev $pmos
  let room = @n.xchannel.{$dev}.nsg13_lv_pmos[vds] - @n.xchannel.{$dev}.nsg13_lv_pmos[vdss]
  if abs(room) < 10
    let checked = checked + 1
  end
  if room < least
    let least = room
    set worst = $dev
  end
end

* Report the device and its room
let listed = 0
foreach dev $nmos $pmos
  let listed = listed + 1
end
if checked = listed
  let shaper_room_mv = 1000*least
  echo "least room of $&checked devices in $worst"
  echo "shaper_room_mv = $&shaper_room_mv"
else
  echo "only $&checked of $&listed devices have an operating point"
end

* Add up the supply current of each amplifier, which flows through its PMOS devices
foreach amp xintegrator1.xamp xintegrator2.xamp xintegrator2.xrefbuf xintegrator2.xblbuf
  let supply = 0
  foreach dev xload1 xload2 xdrive
    let supply = supply + @n.xchannel.{$amp}.{$dev}.nsg13_lv_pmos[ids]
  end
  let supply_ua = 1e6*supply
  echo "supply current of $amp in uA: $&supply_ua"
end
let shifter = @n.xchannel.xintegrator2.xpdiode.nsg13_lv_pmos[ids] + @n.xchannel.xintegrator2.xpsource1.nsg13_lv_pmos[ids] + @n.xchannel.xintegrator2.xpsource2.nsg13_lv_pmos[ids]
let shifter_ua = 1e6*shifter
echo "supply current of the vbl level shifter in uA: $&shifter_ua"

* Print each amplifier's branch currents and node levels for its schematic
set tags = ( amp1 amp2 refbuf blbuf )
let index = 0
foreach amp xintegrator1.xamp xintegrator2.xamp xintegrator2.xrefbuf xintegrator2.xblbuf
  let index = index + 1
  set tag = $tags[$&index]
  let tail_ua = 1e6*(@n.xchannel.{$amp}.xinn.nsg13_lv_nmos[ids] + @n.xchannel.{$amp}.xinp.nsg13_lv_nmos[ids])
  let load1_ua = 1e6*@n.xchannel.{$amp}.xload1.nsg13_lv_pmos[ids]
  let load2_ua = 1e6*@n.xchannel.{$amp}.xload2.nsg13_lv_pmos[ids]
  let drive_ua = 1e6*@n.xchannel.{$amp}.xdrive.nsg13_lv_pmos[ids]
  echo "{$tag}_tail_ua = $&tail_ua"
  echo "{$tag}_load1_ua = $&load1_ua"
  echo "{$tag}_load2_ua = $&load2_ua"
  echo "{$tag}_drive_ua = $&drive_ua"
  foreach node tail mirror first gate drivegate
    let level = v(xchannel.{$amp}.{$node})
    echo "{$tag}_{$node}_v = $&level"
  end

  * Take the port levels from the devices, since the ports carry the parent's net names
  let inp_v = v(xchannel.{$amp}.tail) + @n.xchannel.{$amp}.xinp.nsg13_lv_nmos[vgs]
  let inn_v = v(xchannel.{$amp}.tail) + @n.xchannel.{$amp}.xinn.nsg13_lv_nmos[vgs]
  let out_v = v(vdd) - @n.xchannel.{$amp}.xdrive.nsg13_lv_pmos[vds]
  echo "{$tag}_inp_v = $&inp_v"
  echo "{$tag}_inn_v = $&inn_v"
  echo "{$tag}_out_v = $&out_v"
end
* Print the differentiator's rest levels and the pole-zero current through Rd for its schematic
foreach net csabuf d sum
  let level = v(xchannel.{$net})
  echo "{$net}_v = $&level"
end
let b_v = v(xchannel.xdifferentiator.b)
echo "b_v = $&b_v"
let rd_na = 1e9*@n.xchannel.xdifferentiator.xrd.nr1[ibody]
echo "rd_na = $&rd_na"
.endc
.end
