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

.control
set num_threads=1
save v(out) v(inp) v(inn) i(vdd)
op
let vos = 1000*(v(out) - v(inp))
let iq = -1e6*i(vdd)
echo "vos_mv = $&vos"
echo "iq_ua = $&iq"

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
if (fu > 0) & (a0 > 0)
  let gbw = fu/1e6
  let pm = 180 + phase_u
  echo "a0_db = $&a0"
  echo "gbw_mhz = $&gbw"
  echo "pm_deg = $&pm"
else
  echo "unity-gain crossing not found"
end
.endc
.end
