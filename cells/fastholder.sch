v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fast baseline holder} -800 -900 0 0 0.6 0.6 {}
T {Levels at tt (1.2 V, 27 C) at the channel's operating point:
signoff sim signoff/bodrin.toml fast_pulse --corner tt --schematic
vph 0.677 V, th 0.658 V, x1 0.199 V, x2 0.203 V, y1 0.861 V, hold 0.582 V, df 0.820 V} -800 -840 0 0 0.25 0.25 {layer=4}
C {iopin.sym} -960 -770 0 0 {name=p1 lab=fout}
C {iopin.sym} -960 -740 0 0 {name=p2 lab=bl}
C {iopin.sym} -960 -710 0 0 {name=p3 lab=df}
C {iopin.sym} -960 -680 0 0 {name=p4 lab=nbias}
C {iopin.sym} -960 -650 0 0 {name=p5 lab=vdd}
C {iopin.sym} -960 -620 0 0 {name=p6 lab=vss}
T {Tail current} -800 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -360 0 0 {name=Mhb l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -390 0 0 {name=l1 lab=vph}
C {lab_pin.sym} -780 -360 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} -740 -330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -740 -360 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -500 0 0 {name=Mhp l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -740 -470 0 0 {name=l5 lab=vph}
C {lab_pin.sym} -780 -500 0 0 {name=l6 lab=vph}
C {lab_pin.sym} -740 -530 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -740 -500 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -500 0 0 {name=Mht l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -470 0 0 {name=l9 lab=th}
C {lab_pin.sym} -580 -500 0 0 {name=l10 lab=vph}
C {lab_pin.sym} -540 -530 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -540 -500 0 1 {name=l12 lab=vdd}
T {A 1:20 copy of the nbias diode, about 0.8 uA
with its drain high. Small, so that the loop
is slow and the holder clips during a pulse.} -800 -280 0 0 0.2 0.2 {layer=8}
T {Input pair} -300 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -400 0 0 {name=Mh1 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -370 0 0 {name=l13 lab=x1}
C {lab_pin.sym} -280 -400 0 0 {name=l14 lab=fout}
C {lab_pin.sym} -240 -430 0 0 {name=l15 lab=th}
C {lab_pin.sym} -240 -400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=Mh2 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -370 0 0 {name=l17 lab=x2}
C {lab_pin.sym} -120 -400 0 0 {name=l18 lab=bl}
C {lab_pin.sym} -80 -430 0 0 {name=l19 lab=th}
C {lab_pin.sym} -80 -400 0 1 {name=l20 lab=vdd}
T {80 um2 each for the offset, which
reaches fout once. Weak inversion.} -300 -280 0 0 0.2 0.2 {layer=8}
T {Output mirrors} 100 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -300 0 0 {name=Mn1 l=8u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -330 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 120 -300 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 160 -270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 160 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=Mn1o l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 280 -300 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 320 -270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -300 0 0 {name=Mn2 l=8u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l29 lab=x2}
C {lab_pin.sym} 440 -300 0 0 {name=l30 lab=x2}
C {lab_pin.sym} 480 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 480 -300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=Mn2o l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -330 0 0 {name=l33 lab=hold}
C {lab_pin.sym} 600 -300 0 0 {name=l34 lab=x2}
C {lab_pin.sym} 640 -270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 640 -300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=Mp1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l37 lab=y1}
C {lab_pin.sym} 280 -500 0 0 {name=l38 lab=y1}
C {lab_pin.sym} 320 -530 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -500 0 0 {name=Mp1o l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -470 0 0 {name=l41 lab=hold}
C {lab_pin.sym} 440 -500 0 0 {name=l42 lab=y1}
C {lab_pin.sym} 480 -530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 480 -500 0 1 {name=l44 lab=vdd}
T {Both sides are divided by about 17 on the way to hold, so that the
loop is slow without a larger capacitor. L = 8 um for the output
resistance at 26 nA, which sets the holder's DC gain.} 100 -200 0 0 0.2 0.2 {layer=8}
T {Hold capacitor and injector} 800 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 840 -500 0 0 {name=Ch1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -530 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 840 -470 0 0 {name=l46 lab=hold}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=Ch2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1000 -470 0 0 {name=l48 lab=hold}
C {sg13g2_pr/cap_cmim.sym} 1160 -500 0 0 {name=Ch3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -530 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1160 -470 0 0 {name=l50 lab=hold}
C {sg13g2_pr/cap_cmim.sym} 1320 -500 0 0 {name=Ch4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1320 -470 0 0 {name=l52 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -340 0 0 {name=Minj l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -310 0 0 {name=l53 lab=df}
C {lab_pin.sym} 820 -340 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 860 -370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 860 -340 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=Msink l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l57 lab=df}
C {lab_pin.sym} 980 -200 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 1020 -170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l60 lab=vss}
T {Ch, about 3.8 pF of cap_cmim to vdd, holds the gate of Minj. MOS gates
leaked about 12 MOhm at hold. Minj feeds df the current that the four
Mf copies and Msink take from it, near strong inversion so that its
gm stays near 1 uS. Msink, about 0.1 uA, keeps that current positive
when the leakage is small and the first pair's offset is negative.} 800 -100 0 0 0.2 0.2 {layer=8}
