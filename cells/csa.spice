* csa
.subckt csa in out vsink vcascn vcascp vload vcascl vdd vss

* input device, its width, length and current come from the noise budget (make budget CDET=20p TPEAK=90n)
.param w1=4000u l1=0.15u ng1=200

* M1, 1.2 mA, gm about 28 mS at typical, fingers of 20 um
XM1 d1 in vdd vdd sg13_lv_pmos w={w1} l={l1} ng={ng1}

* cascode on M1 at its full current, so the gain at d1 stays near 1 and Cgd of M1 is not multiplied
XM2 fold vcascp d1 vdd sg13_lv_pmos w=2000u l=0.13u ng=100

* fold sink, 1.5 mA, wide for a low saturation voltage at ss and cold, long for output resistance
XM5 fold vsink sink vss sg13_lv_nmos w=1600u l=2u ng=160
* degeneration, about 64 mV, which is all the room left at ss and cold
XR5 sink vss vss rppd w=20u l=3u b=0

* NMOS cascode, 0.3 mA, wide for a low saturation voltage at the lowest output, L = 1 um for gain
XM3 out vcascn fold vss sg13_lv_nmos w=600u l=1u ng=60

* cascoded PMOS load, 0.3 mA, long and degenerated to keep its noise small
XR4 vdd load vss rppd w=4u l=6u b=0
XM4 loadc vload load vdd sg13_lv_pmos w=300u l=1u ng=30
XM4c out vcascl loadc vdd sg13_lv_pmos w=150u l=0.5u ng=15

* estimated wire loads
XCin in vss cparasitic c=50f
XCout out vss cparasitic c=30f
XCfold fold vss cparasitic c=40f

.ends csa
