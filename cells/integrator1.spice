* integrator1
.subckt integrator1 sum ref out drive nbias vdd vss

* Integrate against the reference
* Tie ref to integrator2's refout, the buffered vref, so that buffer's offset cancels in out.
* The amplifier output (drive) reaches the feedback network (out) only at the level above, so
* that a testbench can open the loop there.
xamp ref sum drive nbias vdd vss opamp

* Set the gain and the pole
* about 78 kOhm, 2.4 times Rd plus the CSA output, for about 140 mV at the shaper output from a 40 mV step
xrf out sum vss rppd w=1u l=63.5u b=3
* about 0.42 pF for Rf1 Cf1 = 32.8 ns
xcf out sum cap_cmim w=16.94u l=16.94u

* Load the long nets
xwsum sum vss cparasitic c=10f
xwout out vss cparasitic c=20f

.ends integrator1
