* csa loop gain
Vdd vdd 0 {vdd}

* reference current with its source resistance
Iref vdd ibias 10u
Rref vdd ibias 10meg

Xbias ibias vgf vref vbl nbias vsink vcascn vcascp vload vcascl vdd 0 bias
Xcsa in out vsink vcascn vcascp vload vcascl vdd 0 csa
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

.control
set num_threads=1

* voltage injection, then current injection
ac dec 40 10k 3g
let vx = v(feedout)
let ix = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10k 3g

* combine the two runs
let loop = -1/(1-1/(2*(ac1.ix*v(feedout)-ac1.vx*i(vprobe))+ac1.vx+i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
meas ac dc_db find loop_db at=10k
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
echo "loop_dc_db = $&dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
