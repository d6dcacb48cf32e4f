* csa loop gain

Vdd vdd 0 {vdd}
.include $ROOT/benches/detector.spice

* CSA with its bias, strip and shaper load, the feedback cell's output and both booster loops brought out
* Each copy has its own bias and strip. The shaper load is 1 pF into 21 kohm to an ac ground at vref,
* and the fast path's 0.42 pF into 20.5 kohm beside it.
.subckt csaloop out feedout b1 g3 b2 g4c vdd
Iref vdd ibias 10u
Rref vdd ibias 10meg
Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vdd 0 bias
Xcsa in out outb b1 g3 b2 g4c vsink vcascp vload vfold vloadc vfollow vco nbias vdd 0 csa
Xfeedback in feedout pz vgf 0 pzf feedback
Xdet strip in vref detector
Cpz outb pz 1p
Rd pz dground 21k
Edground dground 0 vref 0 1
Cdf outb pzf 0.42p
Rdf pzf dground 20.5k
.ends csaloop

* Tian probes in the CSA loop, between the output and the feedback cell, and in each booster loop,
* between the booster output and its cascode gate
* One copy holds all three; each ac run below drives one source and leaves the others at zero.
Xloops out feed b1d b1g b2d b2g vdd csaloop
Vcsav feed out dc 0 ac 0
Icsai 0 feed dc 0 ac 0
Vb1v b1g b1d dc 0 ac 0
Ib1i 0 b1g dc 0 ac 0
Vb2v b2g b2d dc 0 ac 0
Ib2i 0 b2g dc 0 ac 0

* open-loop gain with the real load: 1 GH closes the loop at DC only, and the feedback side is driven through 1 F
Xopen outo feedo b1o b1o b2o b2o vdd csaloop
Lbreak outo feedo 1g
Cdrive feedo drive 1
Vdrive drive 0 dc 0 ac 0

* start Newton near the solution, at in and vref of both copies
.nodeset v(xloops.in)={vdd-0.385} v(xopen.in)={vdd-0.385} v(xloops.vref)={vdd-0.385} v(xopen.vref)={vdd-0.385}

.control
set num_threads=1

* one run for each injection: voltage and current into the CSA loop, then into each booster loop
alter vcsav acmag=1
ac dec 40 100 3g
alter vcsav acmag=0
alter icsai acmag=1
ac dec 40 100 3g
alter icsai acmag=0
alter vb1v acmag=1
ac dec 40 100 3g
alter vb1v acmag=0
alter ib1i acmag=1
ac dec 40 100 3g
alter ib1i acmag=0
alter vb2v acmag=1
ac dec 40 100 3g
alter vb2v acmag=0
alter ib2i acmag=1
ac dec 40 100 3g
alter ib2i acmag=0
alter vdrive acmag=1
ac dec 40 100 3g

* combine the two injections of the CSA loop
let vx = ac1.v(feed)
let ix = ac1.i(vcsav)
let vy = ac2.v(feed)
let iy = ac2.i(vcsav)
let loop = -1/(1-1/(2*(ix*vy-vx*iy)+vx+iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
meas ac loopgain_db find loop_db at=10k
meas ac loopgain_5mhz_db find loop_db at=5meg
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
echo "loopgain_db = $&loopgain_db"
echo "loopgain_5mhz_db = $&loopgain_5mhz_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* loop gain against frequency, for the datasheet's Bode plot
wrdata loop_csa.txt loop_db loop_deg

* combine the injections of each booster loop
let b1vx = ac3.v(b1g)
let b1ix = ac3.i(vb1v)
let b1vy = ac4.v(b1g)
let b1iy = ac4.i(vb1v)
let b1loop = -1/(1-1/(2*(b1ix*b1vy-b1vx*b1iy)+b1vx+b1iy))
let b1loop_db = db(b1loop)
let b1loop_deg = 180/pi*cph(b1loop)
meas ac b1ugf when b1loop_db=0
meas ac b1phase find b1loop_deg when b1loop_db=0
let b1_ugf_mhz = b1ugf/1e6
let b1_pm_deg = 180 + b1phase
echo "b1_ugf_mhz = $&b1_ugf_mhz"
echo "b1_pm_deg = $&b1_pm_deg"
let b2vx = ac5.v(b2g)
let b2ix = ac5.i(vb2v)
let b2vy = ac6.v(b2g)
let b2iy = ac6.i(vb2v)
let b2loop = -1/(1-1/(2*(b2ix*b2vy-b2vx*b2iy)+b2vx+b2iy))
let b2loop_db = db(b2loop)
let b2loop_deg = 180/pi*cph(b2loop)
meas ac b2ugf when b2loop_db=0
meas ac b2phase find b2loop_deg when b2loop_db=0
let b2_ugf_mhz = b2ugf/1e6
let b2_pm_deg = 180 + b2phase
echo "b2_ugf_mhz = $&b2_ugf_mhz"
echo "b2_pm_deg = $&b2_pm_deg"

* open-loop gain at 100 Hz
let a0_mag = -ac7.v(outo)/ac7.v(xopen.in)
let a0_curve = db(a0_mag)
meas ac a0_db find a0_curve at=100
echo "a0_db = $&a0_db"
.endc
.end
