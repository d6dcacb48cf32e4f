* detector

* leakage current, which the leakage record steps
.param ileak=5n

* strip capacitance, which the datasheet steps
.param cdet=20p

.subckt detector strip pad bias
* strip capacitance and bias resistor
Cdet strip 0 {cdet}
Rbias strip bias 1.5meg

* leakage as a reverse-biased diode, so .noise sees its 2qI shot noise
Eback back 0 strip 0 1
Vback cathode back 1
Dleak strip cathode dleak
.model dleak D(IS={ileak} N=1 XTI=0 EG=0 CJO=0)

* strip, cable and interconnect
Rstrip strip n1 42
Rcable n1 n2 12.7
Rinter n2 pad 15
.ends detector
