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
XMncascpc cascpd ncasc cascpc vss sg13_lv_nmos w=10u l=0.5u
XMnloadref loadrefc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnloadrefc vloadc ncasc loadrefc vss sg13_lv_nmos w=10u l=0.5u

* PMOS master and its copies
XMpmaster pref pref vdd vdd sg13_lv_pmos w=10u l=2u
XMpnbias nbias pref vdd vdd sg13_lv_pmos w=10u l=2u
* 8.64 uA, so that the fold sink carries 1.4 mA
XMpsink sinkg pref vdd vdd sg13_lv_pmos w=8.64u l=2u
* 0.25 uA for 20 replicas of Mf at 12.5 nA each
XMpvgf vgfd pref vdd vdd sg13_lv_pmos w=0.25u l=2u

* NMOS cascode gate, fed by a resistor rather than the PMOS master, because the master's own
* cascode hangs from this node and would otherwise wait for leakage to start (about 200 us at ss and cold)
XRncasc vdd ncasc vss rppd w=1u l=190u b=0
XMncasc ncasc ncasc vss vss sg13_lv_nmos w=2u l=1u
XCncasc ncasc vss cap_cmim w=26u l=26u

* op-amp bias diode, the device the op-amps copy
XMnbias nbias nbias vss vss sg13_lv_nmos w=2u l=1u
XCnbias nbias vss cap_cmim w=26u l=26u

* baseline level, 5/24 of vdd from matched 25 kohm units, 2 uA
* a copy of ibias through one resistor spread by 5 mV between channels, because the NMOS and PMOS
* mirror errors add up in the copy, where a resistor ratio spreads by well under 1 mV
XRvbl1 vdd vblt1 vss rppd w=1u l=96u b=0
XRvbl2 vblt1 vblt2 vss rppd w=1u l=96u b=0
XRvbl3 vblt2 vblt3 vss rppd w=1u l=96u b=0
XRvbl4 vblt3 vblt4 vss rppd w=1u l=96u b=0
XRvbl5 vblt4 vblt5 vss rppd w=1u l=96u b=0
XRvbl6 vblt5 vblt6 vss rppd w=1u l=96u b=0
XRvbl7 vblt6 vblt7 vss rppd w=1u l=96u b=0
XRvbl8 vblt7 vblt8 vss rppd w=1u l=96u b=0
XRvbl9 vblt8 vblt9 vss rppd w=1u l=96u b=0
XRvbl10 vblt9 vblt10 vss rppd w=1u l=96u b=0
XRvbl11 vblt10 vblt11 vss rppd w=1u l=96u b=0
XRvbl12 vblt11 vblt12 vss rppd w=1u l=96u b=0
XRvbl13 vblt12 vblt13 vss rppd w=1u l=96u b=0
XRvbl14 vblt13 vblt14 vss rppd w=1u l=96u b=0
XRvbl15 vblt14 vblt15 vss rppd w=1u l=96u b=0
XRvbl16 vblt15 vblt16 vss rppd w=1u l=96u b=0
XRvbl17 vblt16 vblt17 vss rppd w=1u l=96u b=0
XRvbl18 vblt17 vblt18 vss rppd w=1u l=96u b=0
XRvbl19 vblt18 vbl vss rppd w=1u l=96u b=0
XRvbl20 vbl vblb1 vss rppd w=1u l=96u b=0
XRvbl21 vblb1 vblb2 vss rppd w=1u l=96u b=0
XRvbl22 vblb2 vblb3 vss rppd w=1u l=96u b=0
XRvbl23 vblb3 vblb4 vss rppd w=1u l=96u b=0
XRvbl24 vblb4 vss vss rppd w=1u l=96u b=0
XCvbl vbl vss cap_cmim w=36.5u l=36.5u

* sink replica, one finger of the 160 in the fold sink, degeneration scaled by 160
XMsinkr sinkg sinkg sinkr vss sg13_lv_nmos w=10u l=2u
XRsinkr sinkr vss vss rppd w=1u l=25.9u b=0
* sink gate filter, 1 Mohm and 40 pF, corner 4 kHz, so that reference noise is not copied 160 times
* the large capacitor also keeps the 0.65 pF drain overlap of the sink from moving its gate, which costs output resistance
XRsinkf sinkg vsink vss rppd w=0.5u l=1946u b=0
XCsinkf vsink vss cap_cmim w=163u l=163u

* load replica at 1/20 of the PMOS load, resistor included
XRloadr vdd loadr vss rppd w=1u l=26.8u b=0
XMloadr loadg loadg loadr vdd sg13_lv_pmos w=40u l=1u ng=4
* load gate filter, 1 Mohm and 20 pF to vdd
XRloadf loadg vload vss rppd w=0.5u l=1946u b=0
XCloadf vdd vload cap_cmim w=115.4u l=115.4u

* load cascode source level for its booster, 0.22 V below vdd
XRloadref vdd vloadc vss rppd w=1u l=84.9u b=0
XCloadref vdd vloadc cap_cmim w=81.6u l=81.6u

* input cascode gate, replica of the M2 cascode with its source 0.18 V below vdd, so M1 keeps about 0.18 V
XRcascp vdd cascps vss rppd w=1u l=69u b=0
XMcascpr cascpd cascpd cascps vdd sg13_lv_pmos w=16u l=0.13u
* cascode gate filter, 1 Mohm and 20 pF to vdd, because the gate noise of M2 reaches the fold node through the output conductance of M1
XRcascpf cascpd vcascp vss rppd w=0.5u l=1946u b=0
XCcascp vdd vcascp cap_cmim w=115.4u l=115.4u

* M1 replica, 24 of its 399 fingers at about 0.8 of its current density, so vref sits 5 to 15 mV above in
* rescale M1r, M2r and the sink copy below whenever the noise budget changes M1
XM1r d1r vref vdd vdd sg13_lv_pmos w=240u l=0.13u ng=24
XM2r vref vcascp d1r vdd sg13_lv_pmos w=140u l=0.13u ng=7
XCvref vdd vref cap_cmim w=36.5u l=36.5u

* level shift of 0.17 V below vref for the CSA output
XRshift outr vref vss rppd w=1u l=11.4u b=0

* the replica current comes from 6 fingers of the fold sink on the same filtered gate, so the errors of the sink gate are shared with M1
* its drain sits at outr, not at the fold level, and carries about 10 % more than 6/160 of the sink, which M1r is sized for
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
