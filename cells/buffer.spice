* buffer
.subckt buffer inp inn out nbias vdd vss

* Sink the tail current
* 30 uA from three copies of the 10 uA bias diode
xtail1 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail2 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail3 tail nbias vss vss sg13_lv_nmos w=2u l=1u

* Sense the inputs
* 80 um2 each, because this offset reaches the baseline once
xinn mirror inn tail vss sg13_lv_nmos w=80u l=1u ng=8
xinp first inp tail vss sg13_lv_nmos w=80u l=1u ng=8

* Mirror the drain currents
xload1 mirror gate vdd vdd sg13_lv_pmos w=24u l=1u ng=3
xload2 first gate vdd vdd sg13_lv_pmos w=24u l=1u ng=3

* Shift the mirror gate below its drain
* 0.23 of (vdd - gate), for the level-shifted inputs at vdd - 0.31 V (ss, 85 C)
xshift1 mirror gate vss rppd w=0.5u l=76.4u b=0
xbottom1 gate vss vss rppd w=0.5u l=332u b=0
xbypass1 mirror gate cap_cmim w=18u l=18u

* Shift the driver gate the same way
* 0.075 only, because the weakly inverted driver sits about 80 mV below the mirror's Vsg
xshift2 first drivegate vss rppd w=0.5u l=24.9u b=0
xbottom2 drivegate vss vss rppd w=0.5u l=332u b=0
xbypass2 first drivegate cap_cmim w=25.5u l=25.5u

* Drive the output
xdrive out drivegate vdd vdd sg13_lv_pmos w=96u l=0.75u ng=12

* Sink the output current
* A 6 kOhm resistor rather than copies of the bias diode, because the output sits at vbl, where
* an nbias copy keeps only 21 mV above saturation at ss and 85 C. It takes 40 uA, well above
* the 11 uA that integrator2's divider returns into blbuf.
xsink out vss vss rppd w=1u l=23u b=0

* Compensate the follower
* about 4.9 kOhm and 1.6 pF for 80 degrees or more with the level shifter in the loop
xzero first zero vss rppd w=1u l=18.5u b=0
xmiller zero out cap_cmim w=33u l=33u

.ends buffer
