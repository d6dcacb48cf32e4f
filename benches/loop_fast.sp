* fast path loops

Vdd vdd 0 {vdd}
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/benches/detector.spice

* channel as the channel cell connects it, with the holder's output and the bias loop of the fast
* shaper brought out: hold drives held (df), bias drives biased (the gate of the beta multiplier's PMOS)
.subckt fastloop hold held bias biased vdd
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Xdet strip in vref detector
Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vdd 0 bias
Xcsa in csaout csabuf b1 b1 b2 b2 vsink vcascp vload vfold vloadc vfollow vco nbias vdd 0 csa
Xfeedback in csaout d vgf 0 held feedback
Xdifferentiator csabuf d sum 0 differentiator
Xintegrator1 sum vrefout v1 v1 nbias vdd 0 integrator1
Xintegrator2 v1 vref vbl out out vrefbuf vrefbuf vblbuf vblbuf vrefout nbias vdd 0 integrator2
Cload out 0 1p
Xfastshaper csabuf held vref fout bias biased vdd 0 fastshaper
Xfastholder fout vbl hold nbias vdd 0 fastholder
.ends fastloop

* Tian probes between the holder and df, and between vbp and the gate it drives
* Each ac run below drives one source and leaves the others at zero.
Xloops hold held bias biased vdd fastloop
Vholdv held hold dc 0 ac 0
Iholdi 0 held dc 0 ac 0
Vbiasv biased bias dc 0 ac 0
Ibiasi 0 biased dc 0 ac 0

* start Newton near the solution
.nodeset v(xloops.in)={vdd-0.385} v(xloops.vref)={vdd-0.385} v(held)={vdd-0.385} v(xloops.fout)=0.25

.control
set num_threads=1

* one run for each injection: voltage and current into the holder loop, then into the bias loop
alter vholdv acmag=1
ac dec 40 1 1g
alter vholdv acmag=0
alter iholdi acmag=1
ac dec 40 1 1g
alter iholdi acmag=0
alter vbiasv acmag=1
ac dec 40 1 1g
alter vbiasv acmag=0
alter ibiasi acmag=1
ac dec 40 1 1g

* combine the two injections of the holder loop
let vx = ac1.v(held)
let ix = ac1.i(vholdv)
let vy = ac2.v(held)
let iy = ac2.i(vholdv)
let loop = -1/(1-1/(2*(ix*vy-vx*iy)+vx+iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf = -1
let phase_ugf = 0
let dc_db = 0
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
meas ac dc_db find loop_db at=1
if ugf > 0
  let holder_ugf_khz = ugf/1e3
  let holder_tau_us = 1e6/(2*pi*ugf)
  let pm_holder_deg = 180 + phase_ugf
  echo "holder_dc_db = $&dc_db"
  echo "holder_ugf_khz = $&holder_ugf_khz"
  echo "holder_tau_us = $&holder_tau_us"
  echo "pm_holder_deg = $&pm_holder_deg"
else
  echo "holder loop: no unity-gain crossing"
end

* combine the injections of the bias loop, a positive-feedback loop that must stay below unity gain
let bvx = ac3.v(biased)
let bix = ac3.i(vbiasv)
let bvy = ac4.v(biased)
let biy = ac4.i(vbiasv)
let bloop = -1/(1-1/(2*(bix*bvy-bvx*biy)+bvx+biy))
let bloop_db = db(bloop)
let bias_loop_peak_db = vecmax(bloop_db)
echo "bias_loop_peak_db = $&bias_loop_peak_db"
.endc
.end
