* integrator1
.subckt integrator1 sum ref out nbias vdd vss

* Integrate against the reference
xamp ref sum out nbias vdd vss opamp

* Set the gain and the pole
* about 78 kOhm, 2.6 times the 30 kOhm of Rd plus the CSA output
xrf out sum vss rppd w=1u l=74.9u b=3
* about 0.42 pF for Rf1 Cf1 = 32.8 ns
xcf out sum cap_cmim w=16.7u l=16.7u

* Load the long nets
xwsum sum vss cparasitic c=10f
xwout out vss cparasitic c=20f

.ends integrator1
