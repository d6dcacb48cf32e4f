* csa loop gain
Vdd vdd 0 {vdd}

* reference current with its source resistance
Iref vdd ibias 10u
Rref vdd ibias 10meg

Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vdd 0 bias
Xcsa in out vsink vcascp vload vfold vloadc nbias vdd 0 csa
Xfeedback in feedout pz vgf 0 feedback

* strip: 20 pF, 1.5 Mohm to vref, 5 nA leakage, series resistors to in
Cdet strip 0 20p
Rbias strip vref 1.5meg
Dleak strip leaktop dleak
Vleak leaktop strip 1
.model dleak d(is=5n n=1 xti=0 eg=0 cjo=0)
Rstrip strip s1 42
Rcable s1 s2 12.7
Rinter s2 in 15

* load of the shaper: 1 pF into 21 kohm to an ac ground at vref
Cpz out pz 1p
Rd pz dground 21k
Edground dground 0 vref 0 1

* Tian probe between the CSA output and the feedback cell
Vprobe feedout out dc 0 ac 1
Iprobe 0 feedout dc 0 ac 0

* second channel with its own bias for the open-loop gain: 1 GH closes the loop at DC only, and the feedback side is driven through 1 F
Iref2 vdd ibias2 10u
Rref2 vdd ibias2 10meg
Xbias2 ibias2 vgf2 vref2 vbl2 nbias2 vsink2 vcascp2 vload2 vfold2 vloadc2 vdd 0 bias
Xcsa2 in2 out2 vsink2 vcascp2 vload2 vfold2 vloadc2 nbias2 vdd 0 csa
Xfeedback2 in2 feedout2 pz2 vgf2 0 feedback
Cdet2 strip2 0 20p
Rbias2 strip2 vref2 1.5meg
Dleak2 strip2 leaktop2 dleak
Vleak2 leaktop2 strip2 1
Rseries2 strip2 in2 69.7
Cpz2 out2 pz2 1p
Rd2 pz2 dground2 21k
Edground2 dground2 0 vref2 0 1
Lbreak out2 feedout2 1g
Cdrive feedout2 drive 1
Vdrive drive 0 dc 0 ac 0

.control
set num_threads=1

* voltage injection, then current injection
ac dec 40 100 3g
let vx = v(feedout)
let ix = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 3g

* combine the two runs
let loop = -1/(1-1/(2*(ac1.ix*v(feedout)-ac1.vx*i(vprobe))+ac1.vx+i(vprobe)))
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

* open-loop gain with the real load, from the second channel
alter vprobe acmag=0
alter iprobe acmag=0
alter vdrive acmag=1
ac dec 10 100 10k
let a0_mag = -v(out2)/v(in2)
let a0_curve = db(a0_mag)
meas ac a0_db find a0_curve at=100
echo "a0_db = $&a0_db"
.endc
.end
