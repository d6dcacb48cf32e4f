* bias
.subckt bias ibias vgf vref vbl nbias vsink vcascn vcascp vload vcascl vdd vss

* reference diode and its 10 uA copies, cascoded because the NMOS current moves 5 % per 0.3 V of drain voltage even at L = 8 um
XMrefc ibias ncasc nref vss sg13_lv_nmos w=10u l=0.5u
XMref nref ibias vss vss sg13_lv_nmos w=10u l=2u
XMnmaster pmasterc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnmasterc pref ncasc pmasterc vss sg13_lv_nmos w=10u l=0.5u
XMnload loadc ibias vss vss sg13_lv_nmos w=10u l=2u
XMnloadc loadg ncasc loadc vss sg13_lv_nmos w=10u l=0.5u
XMncascp cascpc ibias vss vss sg13_lv_nmos w=10u l=2u
XMncascpc vcascp ncasc cascpc vss sg13_lv_nmos w=10u l=0.5u
XMncascl casclc ibias vss vss sg13_lv_nmos w=10u l=2u
XMncasclc vcascl ncasc casclc vss sg13_lv_nmos w=10u l=0.5u
* about 50 uA for the replica chains of M1 (40 uA) and of the NMOS cascode (10 uA), left without a cascode for lack of room at ss and cold
XMnchain foldr ibias vss vss sg13_lv_nmos w=43u l=2u ng=4

* PMOS master and its copies
XMpmaster pref pref vdd vdd sg13_lv_pmos w=10u l=2u
XMpnbias nbias pref vdd vdd sg13_lv_pmos w=10u l=2u
XMpvbl vbl pref vdd vdd sg13_lv_pmos w=10u l=2u
XMpcascn vcascn pref vdd vdd sg13_lv_pmos w=10u l=2u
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

* load replica at 1/30 of the PMOS load
XRloadr vdd loadr vss rppd w=1u l=46.7u b=0
XMloadr loadg loadg loadr vdd sg13_lv_pmos w=10u l=1u
* load gate filter, 1 Mohm and 20 pF to vdd
XRloadf loadg vload vss rppd w=0.5u l=1946u b=0
XCloadf vdd vload cap_cmim w=115.4u l=115.4u

* load cascode gate, replica source 0.31 V below vdd to leave 0.2 V across the load device
XRcascl vdd cascls vss rppd w=1u l=119u b=0
XMcasclr vcascl vcascl cascls vdd sg13_lv_pmos w=5u l=0.5u
XCcascl vdd vcascl cap_cmim w=81.6u l=81.6u

* input cascode gate, replica of the M2 cascode with its source 0.18 V below vdd, so M1 keeps about 0.18 V
XRcascp vdd cascps vss rppd w=1u l=69u b=0
XMcascpr vcascp vcascp cascps vdd sg13_lv_pmos w=16u l=0.13u
XCcascp vdd vcascp cap_cmim w=81.6u l=81.6u

* M1 replica at 1/25 width and about 0.84 of its current density, so vref sits 6 to 11 mV above in
* rescale M1r and M2r with M1 whenever the noise budget changes M1
XM1r d1r vref vdd vdd sg13_lv_pmos w=160u l=0.15u ng=8
XM2r vref vcascp d1r vdd sg13_lv_pmos w=64u l=0.13u ng=4
XCvref vdd vref cap_cmim w=36.5u l=36.5u

* level shifts below vref, 0.15 V for the CSA output and 0.38 V for the fold node
XRshift1 vref outr vss rppd w=1u l=14u b=0
XRshift2 outr foldr vss rppd w=1u l=21.5u b=0

* NMOS cascode replica with its source at the fold node level
* the 10 pF gate capacitors here and on vcascp and vcascl hold the cascode gates against the drain overlap of the large cascodes
XMcascnr vcascn vcascn foldr vss sg13_lv_nmos w=20u l=1u
XCcascn vcascn vss cap_cmim w=81.6u l=81.6u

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
