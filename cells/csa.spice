* csa
.subckt csa in out vsink vcascp vload vfold vloadc nbias vdd vss

* input device
* size and current from the noise budget (make budget CDET=20p TPEAK=90n): 1.2 mA, 399 fingers of 10 um
XM1 d1 in vdd vdd sg13_lv_pmos w=3990u l=0.13u ng=399

* cascode on M1 at its full current, so the gain at d1 stays near 1 and Cgd of M1 is not multiplied
XM2 fold vcascp d1 vdd sg13_lv_pmos w=2000u l=0.13u ng=100

* fold sink, 1.4 mA, wide for a low saturation voltage at ss and cold, long for output resistance
XM5 fold vsink sink vss sg13_lv_nmos w=1600u l=2u ng=160
* degeneration, about 64 mV, which is all the room left at ss and cold
XR5 sink vss vss rppd w=20u l=3u b=0

* NMOS cascode, 0.2 mA, narrow and short because its drain and overlap capacitance at out sets the loop crossover
XM3 out g3 fold vss sg13_lv_nmos w=120u l=0.4u ng=12

* cascode booster, PMOS pair because the fold node sits at 0.2 V at ss and cold
* tail, 135 uA, a 54/80 copy of the load source
XRb1 vdd b1s vss rppd w=2u l=3.73u b=0
XMb1t b1t vload b1s vdd sg13_lv_pmos w=540u l=1u ng=54
* pair, 67 uA each in weak inversion, because its noise reaches out through the 2 kohm of the fold node
XMb1a b1d vfold b1t vdd sg13_lv_pmos w=200u l=1u ng=20
XMb1b g3 fold b1t vdd sg13_lv_pmos w=200u l=1u ng=20
* mirror, strongly inverted for a small gm, short enough to keep b1d below the tail at ss and cold
XMb1m b1d b1d vss vss sg13_lv_nmos w=10u l=2u
XMb1o g3 b1d vss vss sg13_lv_nmos w=10u l=2u
* about 1 pF, sets the booster crossover near 70 MHz for 60 degrees with the fold and mirror poles near 300 MHz
XCc3 g3 vss cap_cmim w=26u l=26u

* PMOS load at 0.2 mA, because ff and hot leave the load stack only 0.4 V
* degeneration of 70 mV to keep the noise of the load small
XR4 vdd load vss rppd w=4u l=5.1u b=0
* wide for a saturation voltage near 0.14 V
XM4 loadc vload load vdd sg13_lv_pmos w=800u l=1u ng=80
* load cascode, narrow for a small capacitance at out
XM4c out g4c loadc vdd sg13_lv_pmos w=150u l=0.5u ng=15

* load cascode booster, its input shifted down by NMOS followers so that a PMOS pair can take it
* followers, 10 uA each from copies of the op-amp bias device, strongly inverted for a 0.6 V shift
XMb2fa b2a loadc vdd vss sg13_lv_nmos w=2u l=2u
XMb2fb b2b vloadc vdd vss sg13_lv_nmos w=2u l=2u
XMb2sa b2a nbias vss vss sg13_lv_nmos w=2u l=1u
XMb2sb b2b nbias vss vss sg13_lv_nmos w=2u l=1u
* tail, 20 uA, an 8/80 copy of the load source
XRb2 vdd b2s vss rppd w=1u l=13.3u b=0
XMb2t b2t vload b2s vdd sg13_lv_pmos w=80u l=1u ng=8
* pair and mirror, the output on the side of the sensed node, small because their noise hardly reaches out
XMb2a g4c b2a b2t vdd sg13_lv_pmos w=20u l=1u ng=2
XMb2b b2d b2b b2t vdd sg13_lv_pmos w=20u l=1u ng=2
XMb2m b2d b2d vss vss sg13_lv_nmos w=4u l=2u
XMb2o g4c b2d vss vss sg13_lv_nmos w=4u l=2u
* about 0.2 pF for 60 degrees in the booster loop
XCc4 g4c vss cap_cmim w=11.5u l=11.5u

.ends csa
