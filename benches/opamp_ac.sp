* opamp open loop and offset

* Supplies, one for each block so that each current can be read
vdd vdd 0 {vdd}
vddbias vddbias 0 {vdd}
vddbuffer vddbuffer 0 {vdd}

* Bias cell with the channel's reference current
iref vddbias ibias 10u
rref vddbias ibias 10meg
xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vddbias 0 bias

* Follower at vref, opened for ac
* The inductor closes the loop at dc only, so the operating point is the follower's and the
* ac source between the grounded capacitor and the - input measures the open-loop gain.
xdut vref inn out nbias vdd 0 opamp
lbreak out return 1meg
cbreak return 0 1
vprobe return inn dc 0 ac 1

* Load of integrator2
* 1 pF of next stage, and G2 R + R to the virtual ground at the - input, blocked at dc
* so that the follower carries no load current
cload out 0 1p
rfeedback out minus 97.5k
cminus minus 0 1

* vref buffer at vref, loaded like integrator2's reference input
xbuffer vref outbuffer outbuffer nbias vddbuffer 0 refbuffer
rbuffer outbuffer minusbuffer 15k
cminusbuffer minusbuffer 0 1

.control
set num_threads=1
save v(out) v(inn) v(vref) i(vdd) v(outbuffer) i(vddbuffer)
op
let vos = 1000*(v(out) - v(vref))
let iq = -1e6*i(vdd)
echo "vref_v = $&v(vref)"
echo "vos_mv = $&vos"
echo "iq_ua = $&iq"
let buffer_vos = 1000*(v(outbuffer) - v(vref))
let buffer_iq = -1e6*i(vddbuffer)
echo "buffer_vos_mv = $&buffer_vos"
echo "buffer_iq_ua = $&buffer_iq"

ac dec 40 10 2g
let gain = -v(out)/v(inn)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let a0 = -1
let fu = -1
let phase_u = 0
meas ac a0 find gain_db at=10
meas ac fu when gain_db=0
meas ac phase_u find phase when gain_db=0
* Report the margin at unity gain into this load
* The integrators feed back through networks that add phase, so their margins come from loop_int.
if (fu > 0) & (a0 > 0)
  let gbw = fu/1e6
  let pm = 180 + phase_u
  echo "a0_db = $&a0"
  echo "gbw_mhz = $&gbw"
  echo "unity_pm_deg = $&pm"
else
  echo "gain crossings not found"
end
.endc
.end
