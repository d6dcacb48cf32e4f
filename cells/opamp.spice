* opamp
.subckt opamp inp inn out nbias vdd vss

* Sink the tail current
* 80 uA from eight copies of the 10 uA bias diode
xtail1 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail2 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail3 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail4 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail5 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail6 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail7 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail8 tail nbias vss vss sg13_lv_nmos w=2u l=1u

* Sense the inputs
* 300 um2 each for 0.32 mV offset sigma, W/L 75 for weak inversion so the tail stays near 0.25 V at a 0.55 V input
xinn mirror inn tail vss sg13_lv_nmos w=150u l=2u ng=10
xinp first inp tail vss sg13_lv_nmos w=150u l=2u ng=10

* Mirror the drain currents
* 144 um2 each for 0.2 mV of input offset, wide so Vsg stays near 0.36 V at ff, 85 C with a 0.94 V input
xload1 mirror mirror vdd vdd sg13_lv_pmos w=120u l=1.2u ng=8
xload2 first mirror vdd vdd sg13_lv_pmos w=120u l=1.2u ng=8

* Drive the output
* short L for a high second pole, W for a Vsg close to the mirror's at 120 uA (systematic offset under 0.4 mV)
xdrive out first vdd vdd sg13_lv_pmos w=160u l=0.35u ng=16

* Sink the output current
* 120 uA from twelve copies of the bias diode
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

* Compensate the loop
* about 2.1 kOhm, just above 1/gm of the driver; more moves the zero low enough to flatten the gain and cost phase at cold
xzero first zero vss rppd w=1u l=8u b=0
* about 1.84 pF for 60 degrees as a follower into 1 pF at ss, -20 C
xmiller zero out cap_cmim w=35u l=35u

* Decouple nbias locally
* about 1 pF, because the output couples into nbias through the sinks and op-amps that share nbias otherwise disturb one another
xdecouple nbias vss cap_cmim w=26u l=26u

.ends opamp
