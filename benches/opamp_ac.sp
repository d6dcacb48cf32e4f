* opamp open loop and offset

* Supply and bias
vdd vdd 0 {vdd}
ibias 0 nbias 10u
xdiode nbias nbias 0 0 sg13_lv_nmos w=2u l=1u

* Follower at 0.78 V, opened for ac
* The inductor closes the loop at dc only, so the operating point is the follower's and the
* ac source between the grounded capacitor and the - input measures the open-loop gain.
vin inp 0 0.78
xdut inp inn out nbias vdd 0 opamp
lbreak out return 1meg
cbreak return 0 1
vprobe return inn dc 0 ac 1

* Load of integrator2
* 1 pF of next stage, and G2 R + R to the virtual ground at the - input
cload out 0 1p
rfeedback out minus 65k
vminus minus 0 0.7

* Buffer follower at 0.78 V, loaded like the vref buffer
vddbuffer vddbuffer 0 {vdd}
vinbuffer inbuffer 0 0.78
xbuffer inbuffer outbuffer outbuffer nbias vddbuffer 0 buffer
rbuffer outbuffer minusbuffer 10k
vminusbuffer minusbuffer 0 0.7

.control
set num_threads=1
save v(out) v(inp) v(inn) i(vdd) v(outbuffer) v(inbuffer) i(vddbuffer)
op
let vos = 1000*(v(out) - v(inp))
let iq = -1e6*i(vdd)
echo "vos_mv = $&vos"
echo "iq_ua = $&iq"
let buffer_vos = 1000*(v(outbuffer) - v(inbuffer))
let buffer_iq = -1e6*i(vddbuffer)
echo "buffer_vos_mv = $&buffer_vos"
echo "buffer_iq_ua = $&buffer_iq"

ac dec 40 10 2g
let gain = -v(out)/v(inn)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let a0 = -1
let fu = -1
let fn = -1
let phase_n = 0
meas ac a0 find gain_db at=10
meas ac fu when gain_db=0

* Take the margin at integrator2's noise gain of 6.5 (16.3 dB)
* The amplifier is not compensated for unity gain, so the margin at 0 dB means nothing here.
meas ac fn when gain_db=16.26
meas ac phase_n find phase when gain_db=16.26
if (fu > 0) & (fn > 0) & (a0 > 0)
  let gbw = fu/1e6
  let pm = 180 + phase_n
  echo "a0_db = $&a0"
  echo "gbw_mhz = $&gbw"
  echo "pm_deg = $&pm"
else
  echo "gain crossings not found"
end
.endc
.end
