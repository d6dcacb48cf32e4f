* integrator1
.subckt integrator1 sum ref out drive nbias vdd vss

* Integrate against the reference
* Tie ref to integrator2's refout, the buffered vref, so that buffer's offset cancels in out.
* The amplifier output (drive) reaches the feedback network (out) only at the level above, so
* that a testbench can open the loop there.
xamp ref sum drive nbias vdd vss opamp

* Set the gain and the pole
* about 69 kOhm, scaled with Rd so that the gain stays centred while Rf1 Cf1 sets the peaking time
xrf out sum vss rppd w=1u l=66.4u b=3
* about 0.44 pF, so that Rf1 Cf1 is 30.8 ns
xcf out sum cap_cmim w=17.15u l=17.15u

* Load the long nets
xwsum sum vss cparasitic c=10f
xwout out vss cparasitic c=20f

.ends integrator1
