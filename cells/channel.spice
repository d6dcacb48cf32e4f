* channel
.subckt channel in out fout hit vth vref ibias vdd vss

* bias distribution
Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vdd vss bias

* charge-sensitive amplifier with its feedback and both sets of pole-zero copies, booster loops closed here
Xcsa in csaout csabuf b1 b1 b2 b2 vsink vcascp vload vfold vloadc vfollow vco nbias vdd vss csa
Xfeedback in csaout d vgf vss df feedback

* CR-RC2 shaper
Xdifferentiator csabuf d sum vss differentiator
Xintegrator1 sum vrefout v1 v1 nbias vdd vss integrator1
Xintegrator2 v1 vref vbl out out vrefbuf vrefbuf vblbuf vblbuf vrefout nbias vdd vss integrator2

* CR-RC3 fast path on the buffered CSA output, its baseline held at vbl
Xfastshaper csabuf df vref fout fastbias fastbias vdd vss fastshaper
Xfastholder fout vbl df nbias vdd vss fastholder
Xdiscriminator fout vth hit nbias vdd vss discriminator
.ends channel
