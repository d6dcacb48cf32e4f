* bias
.subckt bias ibias vgf vref vbl nbias vsink vcascp vload vfold vloadc vfollow vco vdd vss

* reference diode and its 10 uA copies
* The copies are cascoded, because the NMOS current moves 5 % per 0.3 V of drain voltage even at L = 8 um.
* The diode itself is not, because its 0.23 to 0.36 V of gate voltage cannot hold two saturated devices.
XMref ibias ibias vss vss sg13_lv_nmos w=10u l=2u
XMnmaster pmasterc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnmasterc pref ncasc pmasterc vss sg13_lv_nmos w=10u l=0.5u
XMnload loadc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnloadc loadg ncasc loadc vss sg13_lv_nmos w=10u l=0.5u
XMnloadref loadrefc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnloadrefc vloadc ncasc loadrefc vss sg13_lv_nmos w=10u l=0.5u
XMnfollow followc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnfollowc vfollow ncasc followc vss sg13_lv_nmos w=10u l=0.5u
* these two uncascoded, because their drains sit too low at ss and cold; their error only moves
* M1's drain level and the CSA output level by a few mV
XMncascp cascpd ibias vss vss sg13_lv_nmos w=10u l=2u
XMnshift shifty ibias vss vss sg13_lv_nmos w=6u l=2u

* NMOS cascode gate, a copy of the reference diode under a copy of the cascode, so that every copy's
* lower device sits at the reference's gate voltage
* fed by a resistor rather than the PMOS master, because the master's own cascode hangs from this
* node and would otherwise wait for leakage to start (about 200 us at ss and cold)
XRncasc vdd ncasc vss rppd w=1u l=270u b=0
XMncasc ncasc ncasc ncascm vss sg13_lv_nmos w=10u l=0.5u
XMncascm ncascm ncascm vss vss sg13_lv_nmos w=10u l=2u
XCncasc ncasc vss cap_cmim w=26u l=26u

* PMOS master and its copies
XMpmaster pref pref vdd vdd sg13_lv_pmos w=10u l=2u
XMpnbias nbiasd pref vdd vdd sg13_lv_pmos w=10u l=2u
* 5 uA, so that the fold sink carries 0.8 mA
XMpsink sinkg pref vdd vdd sg13_lv_pmos w=5u l=2u
* 0.25 uA for 20 replicas of Mf at 12.5 nA each
XMpvgf vgfd pref vdd vdd sg13_lv_pmos w=0.25u l=2u
* 1 uA for the level shift below
XMpshift outr pref vdd vdd sg13_lv_pmos w=1u l=2u

* op-amp bias diode, the device the op-amps copy
XMnbias nbiasd nbiasd vss vss sg13_lv_nmos w=2u l=1u
* filter, 1 Mohm into about 12 pF with the op-amps' own decoupling, so that the reference noise copied
* into the op-amp tails and sinks and the booster followers of the CSA stays below 15 kHz
XRnbias nbiasd nbias vss rppd w=0.5u l=1946u b=0
XCnbias nbias vss cap_cmim w=50u l=50u

* output follower source gate, 10 uA at 0.1 A/m for a low saturation voltage
XMpfollow vfollow vfollow vdd vdd sg13_lv_pmos w=100u l=1u ng=10
XCfollow vdd vfollow cap_cmim w=26u l=26u

* NMOS input level, one finger of the 80 at about half their current, because their drain sits near vdd
XMpco vco pref vdd vdd sg13_lv_pmos w=5.4u l=2u
XMcor vco vco vss vss sg13_lv_nmos w=10u l=0.3u
XCco vco vss cap_cmim w=26u l=26u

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
XRsinkr sinkr vss vss rppd w=1u l=28.2u b=0
* sink gate filter, 1 Mohm and 40 pF, corner 4 kHz, so that reference noise is not copied 160 times
* the large capacitor also keeps the drain overlap of the sink from moving its gate, which costs output resistance
XRsinkf sinkg vsink vss rppd w=0.5u l=1946u b=0
XCsinkf vsink vss cap_cmim w=163u l=163u

* load replica at 1/17 of the PMOS load, resistor included
XRloadr vdd loadr vss rppd w=1u l=26.8u b=0
XMloadr loadg loadg loadr vdd sg13_lv_pmos w=40u l=1u ng=4
* load gate filter, 1 Mohm and 20 pF to vdd
XRloadf loadg vload vss rppd w=0.5u l=1946u b=0
XCloadf vdd vload cap_cmim w=115.4u l=115.4u

* load cascode source level for its booster, 0.24 V below vdd
XRloadref vdd vloadc vss rppd w=1u l=95u b=0
XCloadref vdd vloadc cap_cmim w=81.6u l=81.6u

* input cascode gate, a replica of M1 at its current density over a wide replica of M2
* M1's drain then sits about 40 mV below its gate, so its room follows its own gate-source voltage:
* 0.19 V at ff and hot, where its saturation voltage is 0.15 V, and over 0.4 V at ss and cold.
XM1c cascps cascps vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XMcascpr cascpd cascpd cascps vdd sg13_lv_pmos w=110u l=0.13u ng=11
* cascode gate filter, 1 Mohm and 20 pF to vdd, because the gate noise of M2 reaches the fold node through the output conductance of M1
XRcascpf cascpd vcascp vss rppd w=0.5u l=1946u b=0
XCcascp vdd vcascp cap_cmim w=115.4u l=115.4u

* M1 replica, 63 of its 399 fingers at about 0.8 of its current density, so vref sits 5 to 15 mV above in
* Its drain is its gate, like M1's drain under the cascode level above.
* 21 instances of 3 fingers, so that the length mismatch of each averages out as it does over M1's 19
* rescale M1r, M1c and both copies below whenever the noise budget changes M1
XM1r_1 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_2 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_3 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_4 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_5 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_6 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_7 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_8 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_9 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_10 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_11 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_12 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_13 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_14 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_15 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_16 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_17 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_18 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_19 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_20 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XM1r_21 vref vref vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3
XCvref vdd vref cap_cmim w=36.5u l=36.5u

* the replica current comes from 15 fingers of the fold sink on the same filtered gate and 12 of the
* NMOS input on its level, so that the errors of both gates are shared with M1
* The NMOS copies sit at vref like the NMOS input at d1, and are repeated for their mismatch.
XMsinkc vref vsink sinkc vss sg13_lv_nmos w=150u l=2u ng=15
XRsinkc sinkc vss vss rppd w=5u l=9.2u b=0
XMcoc_1 vref vco vss vss sg13_lv_nmos w=20u l=0.3u ng=2
XMcoc_2 vref vco vss vss sg13_lv_nmos w=20u l=0.3u ng=2
XMcoc_3 vref vco vss vss sg13_lv_nmos w=20u l=0.3u ng=2
XMcoc_4 vref vco vss vss sg13_lv_nmos w=20u l=0.3u ng=2
XMcoc_5 vref vco vss vss sg13_lv_nmos w=20u l=0.3u ng=2
XMcoc_6 vref vco vss vss sg13_lv_nmos w=20u l=0.3u ng=2

* CSA output level below vref, the gate-source difference of two weakly inverted NMOS at 20:1 in
* current density plus a fixed drop, so that the shift grows with temperature like the saturation
* voltage of Mf and Mpz
XMshifta vdd vref shifta vss sg13_lv_nmos w=80u l=1u ng=8
XRshifta shifta shifty vss rppd w=1u l=85u b=0
XMshiftb outr outr shifty vss sg13_lv_nmos w=320u l=1u ng=32

* fold level for the cascode booster, 0.41 of the CSA output level, filtered below 10 kHz
XRfoldt outr foldd vss rppd w=0.5u l=1148u b=0
XRfoldb foldd vss vss rppd w=0.5u l=797u b=0
XRfoldf foldd vfold vss rppd w=0.5u l=1946u b=0
XCfold vfold vss cap_cmim w=115.4u l=115.4u

* Mf replicas, 20 repeated copies, source at the CSA output level
XMf1 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf2 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf3 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf4 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf5 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf6 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf7 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf8 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf9 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf10 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf11 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf12 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf13 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf14 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf15 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf16 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf17 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf18 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf19 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
XMf20 vgfd vgfd outr vss sg13_lv_nmos w=2u l=5u
* vgf filter, 100 kohm and 5 pF
XRvgf vgfd vgf vss rppd w=0.5u l=195u b=0
XCvgf vgf vss cap_cmim w=57.7u l=57.7u

.ends bias
