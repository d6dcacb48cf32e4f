* opamp
.subckt opamp inp inn out nbias vdd vss

* Sink the tail current
* 100 uA from ten copies of the 10 uA bias diode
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

* Sense the inputs
* 360 um2 each for the offset spread, W/L 250 for weak inversion: 1.4 times the gm of a
* W/L 62 pair at the same current, with half its gate capacitance
xinn mirror inn tail vss sg13_lv_nmos w=300u l=1.2u ng=20
xinp first inp tail vss sg13_lv_nmos w=300u l=1.2u ng=20

* Mirror the drain currents
* 198 um2 each, W/L 61 in moderate inversion
xload1 mirror gate vdd vdd sg13_lv_pmos w=110u l=1.8u ng=8
xload2 first gate vdd vdd sg13_lv_pmos w=110u l=1.8u ng=8

* Shift the mirror gate below its drain
* The divider holds the mirror's drains 0.25 of (vdd - gate) above the gate, so the pair stays
* saturated with vref at vdd - 0.25 V (ff, 85 C) while the load stays in moderate inversion.
* A diode-connected load would need weak inversion there, with a gm as large as the pair's.
* About 22 and 88 kOhm at 8 uA; the capacitor carries the mirror signal past the divider.
xshift1 mirror gate vss rppd w=1u l=85u b=0
xbottom1 gate vss vss rppd w=1u l=340u b=0
xbypass1 mirror gate cap_cmim w=51u l=51u

* Shift the driver gate the same way
* A matched current leaves the output side, so the mirror stays balanced. The ratio is 0.206,
* below the mirror's 0.25, because at ff, 85 C integrator1's driver carries 160 uA and
* integrator2's 110 uA, 47 mV apart in gate voltage; 0.206 keeps the pair and the load of
* both amplifiers 25 mV or more above saturation there.
xshift2 first drivegate vss rppd w=1u l=68u b=0
xbottom2 drivegate vss vss rppd w=1u l=330u b=0
xbypass2 first drivegate cap_cmim w=51u l=51u

* Drive the output
* short L for a high second pole, W for about the mirror's Vsg at 120 uA
xdrive out drivegate vdd vdd sg13_lv_pmos w=56u l=0.35u ng=8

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
* About 1.6 kOhm and 1 pF for 65 degrees or more in both integrator loops at every corner. A
* larger zero resistor flattens the gain above 20 MHz and moves the integrator1 crossover up
* to 200 MHz at ss and cold, where the margin falls below 50 degrees. The amplifier is not
* stable as a unity-gain follower into 1 pF; the vref and vbl followers have their own cells.
xzero first zero vss rppd w=1u l=5.8u b=0
xmiller zero out cap_cmim w=25.5u l=25.5u

* Decouple nbias locally
* about 1 pF, because the output couples into nbias through the sinks and op-amps that share nbias otherwise disturb one another
xdecouple nbias vss cap_cmim w=26u l=26u

.ends opamp
