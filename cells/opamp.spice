* opamp
.subckt opamp inp inn out nbias vdd vss

* Sink the tail current
* 140 uA from fourteen copies of the 10 uA bias diode, for about 300 MHz of gain-bandwidth
xtail1 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail2 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail3 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail4 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail5 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail6 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail7 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail8 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail9 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail10 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail11 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail12 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail13 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail14 tail nbias vss vss sg13_lv_nmos w=2u l=1u

* Sense the inputs
* 360 um2 each for about 0.34 mV of offset sigma, W/L 62 so the pair keeps 0.13 V of drain-source voltage at a 0.94 V input (ff, 85 C)
xinn mirror inn tail vss sg13_lv_nmos w=150u l=2.4u ng=10
xinp first inp tail vss sg13_lv_nmos w=150u l=2.4u ng=10

* Mirror the drain currents
* 240 um2 each for about 0.26 mV of input offset, W/L 60 for a Vsg low enough to leave the pair in saturation at a 0.94 V input
xload1 mirror mirror vdd vdd sg13_lv_pmos w=120u l=2u ng=8
xload2 first mirror vdd vdd sg13_lv_pmos w=120u l=2u ng=8

* Drive the output
* short L for a high second pole, W for the mirror's Vsg at 200 uA (systematic offset under 0.1 mV at 27 C)
xdrive out first vdd vdd sg13_lv_pmos w=94u l=0.35u ng=12

* Sink the output current
* 200 uA from twenty copies of the bias diode, for a second pole above 200 MHz into 1 pF
xsink1 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink2 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink3 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink4 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink5 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink6 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink7 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink8 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink9 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink10 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink11 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink12 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink13 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink14 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink15 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink16 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink17 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink18 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink19 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink20 out nbias vss vss sg13_lv_nmos w=2u l=1u

* Compensate the loop
* The amplifier is compensated for a noise gain of about 3 or more and is not stable as a
* unity-gain follower. Use the buffer cell for followers.
* about 7.3 kOhm, well above 1/gm of the driver, so the zero leads the output pole at the integrators' crossovers
xzero first zero vss rppd w=1u l=28u b=0
* about 0.66 pF for 60 degrees in both integrator loops at every corner
xmiller zero out cap_cmim w=21u l=21u

* Decouple nbias locally
* about 1 pF, because the output couples into nbias through the sinks and op-amps that share nbias otherwise disturb one another
xdecouple nbias vss cap_cmim w=26u l=26u

.ends opamp
