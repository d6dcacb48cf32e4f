* buffer
.subckt buffer inp inn out nbias vdd vss

* Sink the tail current
* 20 uA from two copies of the 10 uA bias diode
xtail1 tail nbias vss vss sg13_lv_nmos w=2u l=1u
xtail2 tail nbias vss vss sg13_lv_nmos w=2u l=1u

* Sense the inputs
* 40 um2 each, because the offset of the vref buffer cancels in the shaper and that of the vbl buffer reaches the baseline only once
xinn mirror inn tail vss sg13_lv_nmos w=20u l=2u ng=2
xinp first inp tail vss sg13_lv_nmos w=20u l=2u ng=2

* Mirror the drain currents
xload1 mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u
xload2 first mirror vdd vdd sg13_lv_pmos w=8u l=1u

* Drive the output
* four times the mirror at four times its current
xdrive out first vdd vdd sg13_lv_pmos w=32u l=1u ng=4

* Sink the output current
* 40 uA from four copies of the bias diode, well above the 10 uA that the vbl buffer must sink
xsink1 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink2 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink3 out nbias vss vss sg13_lv_nmos w=2u l=1u
xsink4 out nbias vss vss sg13_lv_nmos w=2u l=1u

* Compensate the follower
* about 5.2 kOhm and 1 pF for 70 degrees as a follower into the integrator's resistors
xzero first zero vss rppd w=1u l=20u b=0
xmiller zero out cap_cmim w=26u l=26u

.ends buffer
