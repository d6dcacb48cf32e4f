* bias dc
.param ibias=10u

* supply, with a separate source for the bias cell so that its current can be read
Vdd vdd 0 {vdd}
Vddb vdd vddb 0

* bench reference current with its source resistance
Iref vddb ibias {ibias}
Rref vddb ibias 10meg

Xbias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vddc 0 bias
Vmeas vdd vddc 0

.control
set num_threads=1
op
let bias_ua = i(vmeas)*1e6
echo "vgf_v = $&v(vgf)"
echo "vref_v = $&v(vref)"
echo "vbl_v = $&v(vbl)"
echo "nbias_v = $&v(nbias)"
echo "vsink_v = $&v(vsink)"
echo "vfold_v = $&v(vfold)"
echo "vcascp_v = $&v(vcascp)"
echo "vload_v = $&v(vload)"
echo "vloadc_v = $&v(vloadc)"
echo "bias_ua = $&bias_ua"
.endc
.end
