* csa testbench set-up

* supplies, the CSA on its own source so that its current can be read
Vdd vdd 0 {vdd}
Vcsa vdd vddcsa 0

* reference current with its source resistance
Iref vdd ibias 10u
Rref vdd ibias 10meg

Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vdd 0 bias
Xcsa in out outb b1 b1 b2 b2 vsink vcascp vload vfold vloadc vfollow vco nbias vddcsa 0 csa
Xfeedback in out pz vgf 0 pzf feedback

* strip with its bias resistor, leakage and series resistors
.include $ROOT/benches/detector.spice
Xdet strip in vref detector

* shaper stand-in at pz: 1 pF from out, 21 kohm into a virtual ground at vref
Cpz outb pz 1p
Rd pz dground 21k
Edground dground 0 vref 0 1

* fast path stand-in at pzf: Cdf = 4 Cf from out, Rdf into the same virtual ground
Cdf outb pzf 0.42p
Rdf pzf dground 20.5k

* guess for the operating point at in and vref, which otherwise fails to converge at some corners
.nodeset v(in)={vdd-0.385} v(vref)={vdd-0.385}
