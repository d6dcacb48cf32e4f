* csa loop gain

Vdd vdd 0 {vdd}
.include $ROOT/benches/detector.spice

* CSA with its bias, strip and shaper load, the feedback cell's output brought out
* Each copy has its own bias and strip. The shaper load is 1 pF into 21 kohm to an ac ground at vref.
.subckt csaloop out feedout vdd
Iref vdd ibias 10u
Rref vdd ibias 10meg
Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vdd 0 bias
Xcsa in out vsink vcascp vload vfold vloadc nbias vdd 0 csa
Xfeedback in feedout pz vgf 0 feedback
Xdet strip in vref detector
Cpz out pz 1p
Rd pz dground 21k
Edground dground 0 vref 0 1
.ends csaloop

* Tian probes between the CSA output and the feedback cell, one copy for each injection
Xvoltage outv feedv vdd csaloop
Vprobev feedv outv dc 0 ac 1
Xcurrent outc feedc vdd csaloop
Vprobec feedc outc dc 0
Iprobec 0 feedc dc 0 ac 1

* open-loop gain with the real load: 1 GH closes the loop at DC only, and the feedback side is driven through 1 F
Xopen outo feedo vdd csaloop
Lbreak outo feedo 1g
Cdrive feedo drive 1
Vdrive drive 0 dc 0 ac 1

* start Newton near the solution
.nodeset v(xvoltage.in)={vdd-0.385} v(xcurrent.in)={vdd-0.385} v(xopen.in)={vdd-0.385}

.control
set num_threads=1
ac dec 40 100 3g

* combine the two injections
let vx = v(feedv)
let ix = i(vprobev)
let vy = v(feedc)
let iy = i(vprobec)
let loop = -1/(1-1/(2*(ix*vy-vx*iy)+vx+iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
meas ac loopgain_db find loop_db at=10k
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
echo "loopgain_db = $&loopgain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* open-loop gain at 100 Hz
let a0_mag = -v(outo)/v(xopen.in)
let a0_curve = db(a0_mag)
meas ac a0_db find a0_curve at=100
echo "a0_db = $&a0_db"
.endc
.end
