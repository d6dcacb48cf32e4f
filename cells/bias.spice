* bias
.subckt bias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vdd vss

* reference diode and its 10 uA copies, cascoded because the NMOS current moves 5 % per 0.3 V of drain voltage even at L = 8 um
XMrefc ibias ncasc nref vss sg13_lv_nmos w=10u l=0.5u
XMref nref ibias vss vss sg13_lv_nmos w=10u l=2u
XMnmaster pmasterc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnmasterc pref ncasc pmasterc vss sg13_lv_nmos w=10u l=0.5u
XMnload loadc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnloadc loadg ncasc loadc vss sg13_lv_nmos w=10u l=0.5u
XMncascp cascpc ibias vss vss sg13_lv_nmos w=10u l=2u
XMncascpc vcascp ncasc cascpc vss sg13_lv_nmos w=10u l=0.5u
XMnloadref loadrefc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnloadrefc vloadc ncasc loadrefc vss sg13_lv_nmos w=10u l=0.5u

* PMOS master and its copies
XMpmaster pref pref vdd vdd sg13_lv_pmos w=10u l=2u
XMpnbias nbias pref vdd vdd sg13_lv_pmos w=10u l=2u
XMpvbl vbl pref vdd vdd sg13_lv_pmos w=10u l=2u
XMpsink sinkg pref vdd vdd sg13_lv_pmos w=9.1u l=2u
XMpncasc ncasc pref vdd vdd sg13_lv_pmos w=10u l=2u
* 0.25 uA for 20 replicas of Mf at 12.5 nA each
XMpvgf vgfd pref vdd vdd sg13_lv_pmos w=0.25u l=2u

* NMOS cascode gate, same device and current as the op-amp bias diode
XMncasc ncasc ncasc vss vss sg13_lv_nmos w=2u l=1u
XCncasc ncasc vss cap_cmim w=26u l=26u

* op-amp bias diode, the device the op-amps copy
XMnbias nbias nbias vss vss sg13_lv_nmos w=2u l=1u
XCnbias nbias vss cap_cmim w=26u l=26u

* baseline level, 10 uA through 25 kohm to ground
XRvbl vbl vss vss rppd w=1u l=96u b=0
XCvbl vbl vss cap_cmim w=36.5u l=36.5u

* sink replica, one finger of the 160 in the fold sink, degeneration scaled by 160
XMsinkr sinkg sinkg sinkr vss sg13_lv_nmos w=10u l=2u
XRsinkr sinkr vss vss rppd w=1u l=25.9u b=0
* sink gate filter, 1 Mohm and 40 pF, corner 4 kHz, so that reference noise is not copied 160 times
* the large capacitor also keeps the 0.65 pF drain overlap of the sink from moving its gate, which costs output resistance
XRsinkf sinkg vsink vss rppd w=0.5u l=1946u b=0
XCsinkf vsink vss cap_cmim w=163u l=163u

* load replica at 1/30 of the PMOS load, resistor included
XRloadr vdd loadr vss rppd w=1u l=29.6u b=0
XMloadr loadg loadg loadr vdd sg13_lv_pmos w=30u l=1u ng=3
* load gate filter, 1 Mohm and 20 pF to vdd
XRloadf loadg vload vss rppd w=0.5u l=1946u b=0
XCloadf vdd vload cap_cmim w=115.4u l=115.4u

* load cascode source level for its booster, 0.225 V below vdd
XRloadref vdd vloadc vss rppd w=1u l=86.3u b=0
XCloadref vdd vloadc cap_cmim w=81.6u l=81.6u

* input cascode gate, replica of the M2 cascode with its source 0.18 V below vdd, so M1 keeps about 0.18 V
XRcascp vdd cascps vss rppd w=1u l=69u b=0
XMcascpr vcascp vcascp cascps vdd sg13_lv_pmos w=16u l=0.13u
XCcascp vdd vcascp cap_cmim w=81.6u l=81.6u

* M1 replica, 26 of its 399 fingers at 0.84 of its current density, so vref sits 5 to 15 mV above in
* rescale M1r, M2r and the sink copy below whenever the noise budget changes M1
XM1r d1r vref vdd vdd sg13_lv_pmos w=260u l=0.13u ng=26
XM2r vref vcascp d1r vdd sg13_lv_pmos w=140u l=0.13u ng=7
XCvref vdd vref cap_cmim w=36.5u l=36.5u

* level shift of 0.17 V below vref for the CSA output
XRshift outr vref vss rppd w=1u l=11.4u b=0

* the replica current comes from 6 fingers of the fold sink on the same filtered gate, so the errors of the sink gate are shared with M1
XMsinkc outr vsink sinkc vss sg13_lv_nmos w=60u l=2u ng=6
XRsinkc sinkc vss vss rppd w=2u l=8.5u b=0

* fold level for the cascode booster, 0.47 of the CSA output level, filtered below 10 kHz
XRfoldt outr foldd vss rppd w=0.5u l=1031u b=0
XRfoldb foldd vss vss rppd w=0.5u l=914u b=0
XRfoldf foldd vfold vss rppd w=0.5u l=1946u b=0
XCfold vfold vss cap_cmim w=115.4u l=115.4u

* Mf replicas, 20 repeated copies, source at the CSA output level
XMf1 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf2 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf3 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf4 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf5 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf6 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf7 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf8 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf9 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf10 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf11 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf12 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf13 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf14 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf15 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf16 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf17 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf18 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf19 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
XMf20 vgfd vgfd outr vss sg13_lv_nmos w=1u l=10u
* vgf filter, 100 kohm and 5 pF
XRvgf vgfd vgf vss rppd w=0.5u l=195u b=0
XCvgf vgf vss cap_cmim w=57.7u l=57.7u

.ends bias
