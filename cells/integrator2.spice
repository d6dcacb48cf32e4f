* integrator2
.subckt integrator2 in ref bl out drive refbuf refdrive blbuf bldrive refout nbias vdd vss

* Buffer vref
* Each amplifier output (drive, refdrive, bldrive) reaches its load (out, refbuf, blbuf) only at
* the level above, so that a testbench can open each loop there.
xrefbuf ref refbuf refdrive nbias vdd vss refbuffer

* Filter the buffered vref for integrator1
* refout feeds the + input of integrator1, so this buffer's offset cancels in out. The 100 kHz
* filter keeps the signal current of the R network below off that input, where it would raise
* the gain through the buffer's output resistance. The resistor's noise reaches out times G2
* and falls as 1/R above the corner, hence 330 kOhm; 1 MOhm delays the start-up by 20 us at
* ss and 85 C, because refout then lags the slowly settling vref.
xrfilter refbuf refout vss rppd w=0.5u l=642u b=0
xcfilter refout vss cap_cmim w=57.7u l=57.7u

* Bias the level shifters
* 10 uA copy of the bias diode into a PMOS diode
xshiftref pbias nbias vss vss sg13_lv_nmos w=2u l=1u
* 16 um2 and Vsg near 0.64 V at ss, -20 C, so each source keeps 0.28 V of headroom there
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u
xpsource1 blshift pbias vdd vdd sg13_lv_pmos w=8u l=2u
xpsource2 fbshift pbias vdd vdd sg13_lv_pmos w=8u l=2u

* Buffer vbl through level shifters
* vbl sits below the NMOS pair's input range, so both inputs of the buffer are lifted by matched
* PMOS followers (0.53 to 0.61 V) and the loop forces blbuf to vbl plus their mismatch
* 40 um2 each for 0.5 mV sigma, bulk at vdd to keep the n-well capacitance off the feedback node
xfollow1 vss bl blshift vdd sg13_lv_pmos w=20u l=2u
xfollow2 vss blbuf fbshift vdd sg13_lv_pmos w=20u l=2u
xblbuf blshift fbshift bldrive nbias vdd vss buffer
* about 1.4 pF that bypasses the follower's pole inside the buffer loop
xbypass blbuf fbshift cap_cmim w=30u l=30u

* Divide v1 against vbl
* R and G2 R from 10 kOhm units, 2 and 11, so G2 = 5.5 is a ratio of matched parts. The units
* are 10 rather than 5 kOhm to cut the reference input's signal current, which sets how far
* refbuf moves during a pulse (1.10 mV at ff and hot with 7.5 kOhm, 0.75 mV with 10 kOhm).
xrin1 in in1 vss rppd w=1u l=38.4u b=0
xrin2 in1 plus vss rppd w=1u l=38.4u b=0
* about 0.24 pF, a short pole that delays the pulse by about 2 ns to centre the peaking time
xc3 in1 vss cap_cmim w=12.5u l=12.5u
xrbl1 plus bl1 vss rppd w=1u l=38.4u b=0
xrbl2 bl1 bl2 vss rppd w=1u l=38.4u b=0
xrbl3 bl2 bl3 vss rppd w=1u l=38.4u b=0
xrbl4 bl3 bl4 vss rppd w=1u l=38.4u b=0
xrbl5 bl4 bl5 vss rppd w=1u l=38.4u b=0
xrbl6 bl5 bl6 vss rppd w=1u l=38.4u b=0
xrbl7 bl6 bl7 vss rppd w=1u l=38.4u b=0
xrbl8 bl7 bl8 vss rppd w=1u l=38.4u b=0
xrbl9 bl8 bl9 vss rppd w=1u l=38.4u b=0
xrbl10 bl9 bl10 vss rppd w=1u l=38.4u b=0
xrbl11 bl10 blbuf vss rppd w=1u l=38.4u b=0
* about 0.30 pF, equal to the capacitor across G2 R on the other side so the divider stays balanced
xc2 plus vss cap_cmim w=14u l=14u

* Amplify the difference
xamp plus minus drive nbias vdd vss opamp
xrref1 refbuf ref1 vss rppd w=1u l=38.4u b=0
xrref2 ref1 minus vss rppd w=1u l=38.4u b=0
xrfb1 minus fb1 vss rppd w=1u l=38.4u b=0
xrfb2 fb1 fb2 vss rppd w=1u l=38.4u b=0
xrfb3 fb2 fb3 vss rppd w=1u l=38.4u b=0
xrfb4 fb3 fb4 vss rppd w=1u l=38.4u b=0
xrfb5 fb4 fb5 vss rppd w=1u l=38.4u b=0
xrfb6 fb5 fb6 vss rppd w=1u l=38.4u b=0
xrfb7 fb6 fb7 vss rppd w=1u l=38.4u b=0
xrfb8 fb7 fb8 vss rppd w=1u l=38.4u b=0
xrfb9 fb8 fb9 vss rppd w=1u l=38.4u b=0
xrfb10 fb9 fb10 vss rppd w=1u l=38.4u b=0
xrfb11 fb10 out vss rppd w=1u l=38.4u b=0
* Integrate in the feedback
* about 0.30 pF across G2 R, so that G2 R C = 32.6 ns. With the capacitor here rather than all at
* the + input, the amplifier's noise gain falls from 1 + G2 to about 2 above 5 MHz, which
* removes most of its noise between 10 and 100 MHz.
xlead minus out cap_cmim w=14u l=14u

* Load the long nets
xwin in vss cparasitic c=20f
xwout out vss cparasitic c=20f
xwref refbuf vss cparasitic c=10f
xwbl blbuf vss cparasitic c=10f

.ends integrator2
