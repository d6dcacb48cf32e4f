* refbuffer
.subckt refbuffer inp inn out nbias vdd vss

* Sink the tail current
* 60 uA from six copies of the 10 uA bias diode
xtail1 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail2 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail3 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail4 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail5 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail6 tail nbias vss vss sg13_lv_nmos w=2u l=1u

* Sense the inputs
* W/L 160 in weak inversion, because this noise reaches out times G2; the offset cancels
xinn mirror inn tail vss sg13_lv_nmos w=160u l=1u ng=16
xinp first inp tail vss sg13_lv_nmos w=160u l=1u ng=16

* Mirror the drain currents
* short L for small gate capacitance on the mirror node
xload1 mirror gate vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xload2 first gate vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3

* Shift the mirror gate below its drain
* 0.23 of (vdd - gate), for vref at vdd - 0.25 V (ff, 85 C)
xshift1 mirror gate vss rppd w=0.5u l=76.4u b=0
xbottom1 gate vss vss rppd w=0.5u l=332u b=0
xbypass1 mirror gate cap_cmim w=25.5u l=25.5u

* Shift the driver gate the same way
* 0.075, because the weakly inverted driver sits about 70 mV below the mirror's Vsg. The
* 5.4 pF capacitor keeps the divider from cutting the driver's gain at the crossover.
xshift2 first drivegate vss rppd w=0.5u l=24.9u b=0
xbottom2 drivegate vss vss rppd w=0.5u l=332u b=0
xbypass2 first drivegate cap_cmim w=60u l=60u

* Drive the output
* Integrator2's reference input draws about 8 uA more during a 15 fC pulse, and refbuf must
* move less than 1 mV, so the follower is sized for about 100 ohm up to 5 MHz.
xdrive out drivegate vdd vdd sg13_lv_pmos w=192u l=0.75u ng=24

* Sink the output current
* 80 uA from eight copies of the bias diode
xsink1 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink2 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink3 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink4 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink5 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink6 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink7 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink8 out nbias vss vss sg13_lv_nmos w=2u l=1u

* Compensate the follower
* about 1.4 kOhm and 2.2 pF, because 2.1 kOhm with wcs rppd at ff and cold left 45 degrees
xzero first zero vss rppd w=1u l=5u b=0
xmiller zero out cap_cmim w=38u l=38u

.ends refbuffer
