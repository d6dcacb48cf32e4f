* csa
.subckt csa in out outb b1 g3 b2 g4c vsink vcascp vload vfold vloadc vfollow vco nbias vdd vss

* input device
* size and current from the noise budget (make budget CDET=20p TPEAK=90n): 1.5 mA, 399 fingers of 10 um
* 19 instances of 21 fingers, so that the length mismatch of each averages out against M1's replica
XM1_1 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_2 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_3 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_4 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_5 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_6 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_7 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_8 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_9 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_10 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_11 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_12 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_13 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_14 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_15 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_16 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_17 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_18 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21
XM1_19 d1 in vdd vdd sg13_lv_pmos w=210u l=0.13u ng=21

* NMOS input, AC-coupled, that takes 0.85 mA of M1's current at d1 and adds its gm to M1's
* L = 0.3 um gives about three times the gm per gate capacitance of M1; 8 instances for the replica match
XM6_1 d1 gco vss vss sg13_lv_nmos w=100u l=0.3u ng=10
XM6_2 d1 gco vss vss sg13_lv_nmos w=100u l=0.3u ng=10
XM6_3 d1 gco vss vss sg13_lv_nmos w=100u l=0.3u ng=10
XM6_4 d1 gco vss vss sg13_lv_nmos w=100u l=0.3u ng=10
XM6_5 d1 gco vss vss sg13_lv_nmos w=100u l=0.3u ng=10
XM6_6 d1 gco vss vss sg13_lv_nmos w=100u l=0.3u ng=10
XM6_7 d1 gco vss vss sg13_lv_nmos w=100u l=0.3u ng=10
XM6_8 d1 gco vss vss sg13_lv_nmos w=100u l=0.3u ng=10
* about 10 pF, large against the 1.4 pF of the NMOS gate, so the gate follows in
XCc in gco cap_cmim w=82u l=82u
* about 2.7 Mohm from the NMOS input level in the bias cell, in segments as drawn
* Its current noise moves the NMOS gate, which the loop refers to in. The gate and in settle
* together after power-up, about twice as slowly as R times Cc, and rhigh rises by 11 % at -20 C,
* so 3.6 Mohm took 336 us at ss and cold.
* rhigh rather than rppd, because the substrate capacitance along the line makes the segments near
* gco act as a much smaller resistor in the shaper's band; rhigh has a fifth of rppd's length.
XRg1 vco rg1 vss rhigh w=0.5u l=83u b=0
XRg2 rg1 rg2 vss rhigh w=0.5u l=83u b=0
XRg3 rg2 rg3 vss rhigh w=0.5u l=83u b=0
XRg4 rg3 rg4 vss rhigh w=0.5u l=83u b=0
XRg5 rg4 rg5 vss rhigh w=0.5u l=83u b=0
XRg6 rg5 rg6 vss rhigh w=0.5u l=83u b=0
XRg7 rg6 rg7 vss rhigh w=0.5u l=83u b=0
XRg8 rg7 rg8 vss rhigh w=0.5u l=83u b=0
XRg9 rg8 rg9 vss rhigh w=0.5u l=83u b=0
XRg10 rg9 rg10 vss rhigh w=0.5u l=83u b=0
XRg11 rg10 gco vss rhigh w=0.5u l=83u b=0

* cascode on M1 and the NMOS input, carrying the difference of their currents into the fold node
XM2 fold vcascp d1 vdd sg13_lv_pmos w=2000u l=0.13u ng=100

* fold sink, 0.8 mA, wide for a low saturation voltage at ss and cold, long for output resistance
XM5 fold vsink sink vss sg13_lv_nmos w=1600u l=2u ng=160
* degeneration, about 40 mV, which leaves 20 mV above saturation at ss and hot
XR5 sink vss vss rppd w=18.4u l=3u b=0

* NMOS cascode, 0.17 mA, narrow and short because its drain and overlap capacitance at out sets the loop crossover
XM3 out g3 fold vss sg13_lv_nmos w=120u l=0.4u ng=12

* cascode booster, PMOS pair because the fold node sits at 0.2 V at ss and cold
* Its output b1 reaches the cascode gate g3 only at the level above, so that a testbench can open the loop there.
* tail, 135 uA, a 54/68 copy of the load source
XRb1 vdd b1s vss rppd w=2u l=3.73u b=0
XMb1t b1t vload b1s vdd sg13_lv_pmos w=540u l=1u ng=54
* pair, 67 uA each in weak inversion, because its noise reaches out through the fold node
* W/L = 100 for a source-gate voltage that keeps the output device 20 mV above saturation at ss and hot
XMb1a b1d vfold b1t vdd sg13_lv_pmos w=100u l=1u ng=10
XMb1b b1 fold b1t vdd sg13_lv_pmos w=100u l=1u ng=10
* mirror, strongly inverted for a small gm, short enough to keep b1d below the tail at ss and cold
XMb1m b1d b1d vss vss sg13_lv_nmos w=10u l=2u
XMb1o b1 b1d vss vss sg13_lv_nmos w=10u l=2u
* about 1 pF, sets the booster crossover near 70 MHz for 60 degrees with the fold and mirror poles near 300 MHz
XCc3 b1 vss cap_cmim w=26u l=26u

* PMOS load at 0.17 mA, because ff and hot leave the load stack only 0.45 V
* degeneration of 70 mV to keep the noise of the load small
XR4 vdd load vss rppd w=3.4u l=5.1u b=0
* wide for a saturation voltage near 0.14 V
XM4 loadc vload load vdd sg13_lv_pmos w=680u l=1u ng=68
* load cascode, narrow for a small capacitance at out
XM4c out g4c loadc vdd sg13_lv_pmos w=120u l=0.5u ng=12

* load cascode booster, its input shifted down by NMOS followers so that a PMOS pair can take it
* Its output b2 reaches the cascode gate g4c only at the level above, like b1.
* followers, 10 uA each from copies of the op-amp bias device, strongly inverted for a 0.6 V shift
XMb2fa b2a loadc vdd vss sg13_lv_nmos w=2u l=2u
XMb2fb b2b vloadc vdd vss sg13_lv_nmos w=2u l=2u
XMb2sa b2a nbias vss vss sg13_lv_nmos w=2u l=1u
XMb2sb b2b nbias vss vss sg13_lv_nmos w=2u l=1u
* tail, 20 uA, an 8/68 copy of the load source
XRb2 vdd b2s vss rppd w=1u l=13.3u b=0
XMb2t b2t vload b2s vdd sg13_lv_pmos w=80u l=1u ng=8
* pair and mirror, the output on the side of the sensed node, small because their noise hardly reaches out
XMb2a b2 b2a b2t vdd sg13_lv_pmos w=20u l=1u ng=2
XMb2b b2d b2b b2t vdd sg13_lv_pmos w=20u l=1u ng=2
XMb2m b2d b2d vss vss sg13_lv_nmos w=4u l=2u
XMb2o b2 b2d vss vss sg13_lv_nmos w=4u l=2u
* about 0.48 pF, for 65 degrees or more in the booster loop with the extracted wiring
XCc4 b2 vss cap_cmim w=17.5u l=17.5u

* output follower for the differentiator, so that Cpz and Rd do not load out inside the CSA loop
* Its bulk is tied to its source for a gain near 1, which the pole-zero ratio depends on.
XMfol vss out outb outb sg13_lv_pmos w=100u l=0.5u ng=10
* 20 uA at a saturation voltage near 0.1 V, because ss and cold leave it about 0.15 V
XMfols outb vfollow vdd vdd sg13_lv_pmos w=200u l=1u ng=20

.ends csa
