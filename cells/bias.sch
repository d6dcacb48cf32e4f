v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell} -800 -1300 0 0 0.6 0.6 {}
T {Operating point at tt from
signoff sim signoff/bodrin.toml bias_dc --corner tt
(figures *_ua and *_v), with ibias at 10 uA} -800 -1240 0 0 0.25 0.25 {}
T {PMOS master and its copies} 150 -720 0 0 0.4 0.4 {}
T {5 uA, so that the fold
sink carries 0.8 mA} 780 -470 0 0 0.25 0.25 {}
T {0.25 uA for 20 replicas
of Mf at 12.5 nA each} 1080 -470 0 0 0.25 0.25 {}
T {1 uA for the level shift
to the CSA output level} 1380 -470 0 0 0.25 0.25 {}
T {10.03 uA
pref 0.637 V} 300 -570 0 0 0.25 0.25 {}
T {10.12 uA} 600 -570 0 0 0.25 0.25 {}
T {5.21 uA} 900 -570 0 0 0.25 0.25 {}
T {0.330 uA} 1200 -570 0 0 0.25 0.25 {}
T {1.17 uA} 1500 -570 0 0 0.25 0.25 {}
T {Reference diode and its 10 uA copies} -40 -320 0 0 0.4 0.4 {}
T {The copies are cascoded, because the NMOS current moves 5 % per 0.3 V
of drain voltage even at L = 8 um. The diode itself is not, because its
0.23 to 0.36 V of gate voltage cannot hold two saturated devices.} -40 100 0 0 0.25 0.25 {}
T {Uncascoded, because their drains sit too low
at ss and cold. Their error only moves the drain
of M1 and the CSA output level by a few mV.} 980 100 0 0 0.25 0.25 {}
T {10.09 uA
0.295 V} 40 -90 0 0 0.25 0.25 {}
T {10.03 uA} 230 -230 0 0 0.25 0.25 {}
T {0.284 V} 230 -50 0 0 0.25 0.25 {}
T {10.05 uA} 430 -230 0 0 0.25 0.25 {}
T {0.287 V} 430 -50 0 0 0.25 0.25 {}
T {10.09 uA} 630 -230 0 0 0.25 0.25 {}
T {0.296 V} 630 -50 0 0 0.25 0.25 {}
T {10.07 uA} 830 -230 0 0 0.25 0.25 {}
T {0.292 V} 830 -50 0 0 0.25 0.25 {}
T {10.74 uA} 1030 -110 0 0 0.25 0.25 {}
T {5.55 uA} 1230 -110 0 0 0.25 0.25 {}
T {NMOS cascode gate} 1480 -320 0 0 0.4 0.4 {}
T {A copy of the reference diode under a copy of the cascode,
so that the lower device of every copy sits at the gate
voltage of the reference. It is fed by a resistor rather than
the PMOS master, because the master's own cascode hangs
from this node and would otherwise wait for leakage to
start (about 200 us at ss and cold).} 1820 -260 0 0 0.25 0.25 {}
T {8.82 uA
0.587 V} 1640 -230 0 0 0.25 0.25 {}
T {0.287 V} 1640 -30 0 0 0.25 0.25 {}
T {Op-amp bias diode and filter} -40 350 0 0 0.4 0.4 {}
T {Mnbias is the device that the op-amps copy.
The filter, 1 MOhm into about 12 pF with the
op-amps' own decoupling, keeps the reference
noise copied into the op-amp tails and sinks
and the CSA booster followers below 15 kHz.} -40 580 0 0 0.25 0.25 {}
T {10.12 uA, 0.420 V} 40 410 0 0 0.25 0.25 {}
T {0.420 V} 310 465 0 0 0.25 0.25 {}
T {Output follower source gate} 540 350 0 0 0.4 0.4 {}
T {10 uA at 0.1 A/m
for a low saturation voltage} 560 600 0 0 0.25 0.25 {}
T {10.07 uA
0.841 V} 790 560 0 0 0.25 0.25 {}
T {NMOS input level} 940 300 0 0 0.4 0.4 {}
T {Mcor is one finger of the 80
in the NMOS input at about half
their current, because their
drain sits near vdd} 940 620 0 0 0.25 0.25 {}
T {5.61 uA
0.269 V} 1190 495 0 0 0.25 0.25 {}
T {Baseline level} 1560 260 0 0 0.4 0.4 {}
T {5/24 of vdd from matched 25 kOhm units at 2 uA.
A copy of ibias through one resistor would spread
by 5 mV between channels, because the NMOS and
PMOS mirror errors add up in the copy, where a
resistor ratio spreads by well under 1 mV.} 2420 400 0 0 0.25 0.25 {}
T {2.02 uA} 1620 310 0 0 0.25 0.25 {}
T {0.250 V} 2290 775 0 0 0.25 0.25 {}
T {Fold sink replica} -40 1060 0 0 0.4 0.4 {}
T {Gate filter, 1 MOhm and 40 pF,
corner 4 kHz, so that the reference
noise is not copied 160 times. The
large capacitor also keeps the drain
overlap of the sink from moving its
gate, which would cost output resistance.} 360 1130 0 0 0.25 0.25 {}
T {One finger of the 160 in the fold sink,
degeneration scaled by 160} -40 1470 0 0 0.25 0.25 {}
T {5.21 uA
0.299 V} -130 1250 0 0 0.25 0.25 {}
T {0.038 V} 90 1345 0 0 0.25 0.25 {}
T {0.299 V} 330 1250 0 0 0.25 0.25 {}
T {Load replica} 760 1060 0 0 0.4 0.4 {}
T {At 1/17 of the PMOS load, resistor included.
Gate filter, 1 MOhm and 20 pF to vdd} 760 1380 0 0 0.25 0.25 {}
T {10.05 uA
loadr 1.130 V} 680 1190 0 0 0.25 0.25 {}
T {0.715 V} 830 1345 0 0 0.25 0.25 {}
T {0.715 V} 1130 1335 0 0 0.25 0.25 {}
T {Load cascode source level} 1420 1060 0 0 0.4 0.4 {}
T {0.24 V below vdd for the
booster of the load cascode} 1420 1110 0 0 0.25 0.25 {}
T {10.09 uA
0.953 V} 1650 1375 0 0 0.25 0.25 {}
T {Input cascode gate} 1860 1020 0 0 0.4 0.4 {}
T {A replica of M1 at its current density over a wide
replica of M2. The drain of M1 then sits about 40 mV
below its gate, so its room follows its own gate-source
voltage: 0.19 V at ff and hot, where its saturation
voltage is 0.15 V, and over 0.4 V at ss and cold.
Gate filter, 1 MOhm and 20 pF to vdd, because the gate
noise of M2 reaches the fold node through the output
conductance of M1.} 2300 1140 0 0 0.25 0.25 {}
T {10.74 uA
cascps 0.820 V} 1740 1260 0 0 0.25 0.25 {}
T {0.433 V} 1930 1395 0 0 0.25 0.25 {}
T {0.433 V} 2230 1385 0 0 0.25 0.25 {}
T {M1 replica} -40 1660 0 0 0.4 0.4 {}
T {63 of the 399 fingers of M1 at about 0.8 of its current density, so that vref sits 5 to 15 mV above in.
The drain is the gate, as the drain of M1 is under the cascode level. 21 instances of 3 fingers average
the length mismatch as the 19 of M1 do. M1r, M1c and both copies below must be rescaled whenever
the noise budget changes M1.} -40 1710 0 0 0.25 0.25 {}
T {208.8 uA in all
0.823 V} 3080 1900 0 0 0.25 0.25 {}
T {Replica current} -40 2010 0 0 0.4 0.4 {}
T {15 fingers of the fold sink on the same filtered gate and 12 of
the NMOS input at its level carry the replica current, so that
the errors of both gates are shared with M1. The NMOS copies
sit at vref as the NMOS input sits at d1, and are repeated
for their mismatch.} 200 2260 0 0 0.25 0.25 {}
T {89.1 uA
sinkc 0.044 V} -200 2240 0 0 0.25 0.25 {}
T {119.7 uA in all} 940 2130 0 0 0.25 0.25 {}
T {CSA output level} 1160 2010 0 0 0.4 0.4 {}
T {Gate-source difference of two weakly inverted NMOS
at 20:1 in current density plus a fixed drop, so
that the shift below vref grows with temperature
as the saturation voltage of Mf and Mpz does} 1160 2360 0 0 0.25 0.25 {}
T {4.70 uA
0.609 V} 1100 2215 0 0 0.25 0.25 {}
T {0.506 V} 1290 2325 0 0 0.25 0.25 {}
T {0.856 uA
0.632 V} 1440 2150 0 0 0.25 0.25 {}
T {Fold level} 1700 2010 0 0 0.4 0.4 {}
T {0.41 of the CSA output level for
the cascode booster, filtered below 10 kHz} 1700 2050 0 0 0.25 0.25 {}
T {0.639 uA} 1640 2175 0 0 0.25 0.25 {}
T {0.259 V} 1790 2250 0 0 0.25 0.25 {}
T {0.259 V} 2050 2245 0 0 0.25 0.25 {}
T {Mf replicas} -40 2450 0 0 0.4 0.4 {}
T {20 repeated copies, source at the CSA output level} -40 2490 0 0 0.25 0.25 {}
T {vgf filter, 100 kOhm and 5 pF} 2800 2620 0 0 0.25 0.25 {}
T {0.330 uA in all
0.845 V} -200 2550 0 0 0.25 0.25 {}
T {0.632 V} -100 2675 0 0 0.25 0.25 {}
T {0.845 V} 3030 2555 0 0 0.25 0.25 {}
N -20 0 -20 -50 {lab=ibias}
N -20 -50 20 -50 {lab=ibias}
N 20 -50 20 -30 {lab=ibias}
N 20 0 20 30 {lab=vss}
N 220 0 220 30 {lab=vss}
N 420 0 420 30 {lab=vss}
N 620 0 620 30 {lab=vss}
N 820 0 820 30 {lab=vss}
N 1020 0 1020 30 {lab=vss}
N 1220 0 1220 30 {lab=vss}
N 20 30 20 60 {lab=vss}
N 220 30 220 60 {lab=vss}
N 420 30 420 60 {lab=vss}
N 620 30 620 60 {lab=vss}
N 820 30 820 60 {lab=vss}
N 1020 30 1020 60 {lab=vss}
N 1220 30 1220 60 {lab=vss}
N 20 60 220 60 {lab=vss}
N 220 60 420 60 {lab=vss}
N 420 60 620 60 {lab=vss}
N 620 60 820 60 {lab=vss}
N 820 60 1020 60 {lab=vss}
N 1020 60 1220 60 {lab=vss}
N 220 -30 220 -90 {lab=pmasterc}
N 420 -30 420 -90 {lab=loadc}
N 620 -30 620 -90 {lab=loadrefc}
N 820 -30 820 -90 {lab=followc}
N 220 -150 220 -190 {lab=pref}
N 420 -150 420 -190 {lab=loadg}
N 620 -150 620 -190 {lab=vloadc}
N 820 -150 820 -190 {lab=vfollow}
N 1020 -30 1020 -70 {lab=cascpd}
N 1220 -30 1220 -70 {lab=shifty}
N 1600 -190 1600 -130 {lab=ncasc}
N 1560 -100 1560 -160 {lab=ncasc}
N 1560 -160 1600 -160 {lab=ncasc}
N 1600 -160 1720 -160 {lab=ncasc}
N 1600 -70 1600 -10 {lab=ncascm}
N 1560 20 1560 -40 {lab=ncascm}
N 1560 -40 1600 -40 {lab=ncascm}
N 1600 20 1600 50 {lab=vss}
N 180 -550 180 -500 {lab=pref}
N 180 -500 220 -500 {lab=pref}
N 220 -500 220 -520 {lab=pref}
N 220 -550 220 -580 {lab=vdd}
N 520 -550 520 -580 {lab=vdd}
N 820 -550 820 -580 {lab=vdd}
N 1120 -550 1120 -580 {lab=vdd}
N 1420 -550 1420 -580 {lab=vdd}
N 220 -580 220 -610 {lab=vdd}
N 520 -580 520 -610 {lab=vdd}
N 820 -580 820 -610 {lab=vdd}
N 1120 -580 1120 -610 {lab=vdd}
N 1420 -580 1420 -610 {lab=vdd}
N 220 -610 520 -610 {lab=vdd}
N 520 -610 820 -610 {lab=vdd}
N 820 -610 1120 -610 {lab=vdd}
N 1120 -610 1420 -610 {lab=vdd}
N -20 500 -20 450 {lab=nbiasd}
N -20 450 20 450 {lab=nbiasd}
N 20 450 20 470 {lab=nbiasd}
N 20 500 20 530 {lab=vss}
N 20 450 120 450 {lab=nbiasd}
N 180 450 240 450 {lab=nbias}
N 240 450 300 450 {lab=nbias}
N 620 500 620 470 {lab=vdd}
N 620 470 620 440 {lab=vdd}
N 580 500 580 550 {lab=vfollow}
N 580 550 620 550 {lab=vfollow}
N 620 550 620 530 {lab=vfollow}
N 720 470 720 440 {lab=vdd}
N 620 440 720 440 {lab=vdd}
N 720 530 720 550 {lab=vfollow}
N 620 550 720 550 {lab=vfollow}
N 720 550 780 550 {lab=vfollow}
N 1020 420 1020 390 {lab=vdd}
N 1020 390 1020 360 {lab=vdd}
N 1020 450 1020 510 {lab=vco}
N 980 540 980 480 {lab=vco}
N 980 480 1020 480 {lab=vco}
N 1020 540 1020 570 {lab=vss}
N 1020 480 1120 480 {lab=vco}
N 1120 480 1180 480 {lab=vco}
N 1600 430 1600 450 {lab=vblt1}
N 1600 510 1600 530 {lab=vblt2}
N 1600 590 1600 610 {lab=vblt3}
N 1600 670 1600 690 {lab=vblt4}
N 1600 750 1600 770 {lab=vblt5}
N 1600 830 1600 860 {lab=vblt6}
N 1600 860 1800 860 {lab=vblt6}
N 1800 860 1800 830 {lab=vblt6}
N 1800 770 1800 750 {lab=vblt7}
N 1800 690 1800 670 {lab=vblt8}
N 1800 610 1800 590 {lab=vblt9}
N 1800 530 1800 510 {lab=vblt10}
N 1800 450 1800 430 {lab=vblt11}
N 1800 370 1800 340 {lab=vblt12}
N 1800 340 2000 340 {lab=vblt12}
N 2000 340 2000 370 {lab=vblt12}
N 2000 430 2000 450 {lab=vblt13}
N 2000 510 2000 530 {lab=vblt14}
N 2000 590 2000 610 {lab=vblt15}
N 2000 670 2000 690 {lab=vblt16}
N 2000 750 2000 770 {lab=vblt17}
N 2000 830 2000 860 {lab=vblt18}
N 2000 860 2200 860 {lab=vblt18}
N 2200 860 2200 830 {lab=vblt18}
N 2200 770 2200 750 {lab=vbl}
N 2200 690 2200 670 {lab=vblb1}
N 2200 610 2200 590 {lab=vblb2}
N 2200 530 2200 510 {lab=vblb3}
N 2200 450 2200 430 {lab=vblb4}
N 2200 760 2360 760 {lab=vbl}
N -20 1300 -20 1240 {lab=sinkg}
N -20 1240 20 1240 {lab=sinkg}
N 20 1240 20 1270 {lab=sinkg}
N 20 1330 20 1370 {lab=sinkr}
N 20 1240 120 1240 {lab=sinkg}
N 180 1240 260 1240 {lab=vsink}
N 260 1240 320 1240 {lab=vsink}
N 820 1190 820 1230 {lab=loadr}
N 780 1260 780 1320 {lab=loadg}
N 780 1320 820 1320 {lab=loadg}
N 820 1320 820 1290 {lab=loadg}
N 820 1320 920 1320 {lab=loadg}
N 980 1320 1060 1320 {lab=vload}
N 1060 1320 1120 1320 {lab=vload}
N 1460 1330 1460 1360 {lab=vloadc}
N 1580 1330 1580 1360 {lab=vloadc}
N 1460 1360 1580 1360 {lab=vloadc}
N 1580 1360 1640 1360 {lab=vloadc}
N 1920 1200 1920 1170 {lab=vdd}
N 1920 1170 1920 1140 {lab=vdd}
N 1880 1200 1880 1250 {lab=cascps}
N 1880 1250 1920 1250 {lab=cascps}
N 1920 1230 1920 1250 {lab=cascps}
N 1920 1250 1920 1290 {lab=cascps}
N 1880 1320 1880 1370 {lab=cascpd}
N 1880 1370 1920 1370 {lab=cascpd}
N 1920 1350 1920 1370 {lab=cascpd}
N 1920 1370 2020 1370 {lab=cascpd}
N 2080 1370 2160 1370 {lab=vcascp}
N 2160 1370 2220 1370 {lab=vcascp}
N 20 1900 20 1870 {lab=vdd}
N 160 1900 160 1870 {lab=vdd}
N 300 1900 300 1870 {lab=vdd}
N 440 1900 440 1870 {lab=vdd}
N 580 1900 580 1870 {lab=vdd}
N 720 1900 720 1870 {lab=vdd}
N 860 1900 860 1870 {lab=vdd}
N 1000 1900 1000 1870 {lab=vdd}
N 1140 1900 1140 1870 {lab=vdd}
N 1280 1900 1280 1870 {lab=vdd}
N 1420 1900 1420 1870 {lab=vdd}
N 1560 1900 1560 1870 {lab=vdd}
N 1700 1900 1700 1870 {lab=vdd}
N 1840 1900 1840 1870 {lab=vdd}
N 1980 1900 1980 1870 {lab=vdd}
N 2120 1900 2120 1870 {lab=vdd}
N 2260 1900 2260 1870 {lab=vdd}
N 2400 1900 2400 1870 {lab=vdd}
N 2540 1900 2540 1870 {lab=vdd}
N 2680 1900 2680 1870 {lab=vdd}
N 2820 1900 2820 1870 {lab=vdd}
N 20 1870 20 1840 {lab=vdd}
N 160 1870 160 1840 {lab=vdd}
N 300 1870 300 1840 {lab=vdd}
N 440 1870 440 1840 {lab=vdd}
N 580 1870 580 1840 {lab=vdd}
N 720 1870 720 1840 {lab=vdd}
N 860 1870 860 1840 {lab=vdd}
N 1000 1870 1000 1840 {lab=vdd}
N 1140 1870 1140 1840 {lab=vdd}
N 1280 1870 1280 1840 {lab=vdd}
N 1420 1870 1420 1840 {lab=vdd}
N 1560 1870 1560 1840 {lab=vdd}
N 1700 1870 1700 1840 {lab=vdd}
N 1840 1870 1840 1840 {lab=vdd}
N 1980 1870 1980 1840 {lab=vdd}
N 2120 1870 2120 1840 {lab=vdd}
N 2260 1870 2260 1840 {lab=vdd}
N 2400 1870 2400 1840 {lab=vdd}
N 2540 1870 2540 1840 {lab=vdd}
N 2680 1870 2680 1840 {lab=vdd}
N 2820 1870 2820 1840 {lab=vdd}
N 20 1840 160 1840 {lab=vdd}
N 160 1840 300 1840 {lab=vdd}
N 300 1840 440 1840 {lab=vdd}
N 440 1840 580 1840 {lab=vdd}
N 580 1840 720 1840 {lab=vdd}
N 720 1840 860 1840 {lab=vdd}
N 860 1840 1000 1840 {lab=vdd}
N 1000 1840 1140 1840 {lab=vdd}
N 1140 1840 1280 1840 {lab=vdd}
N 1280 1840 1420 1840 {lab=vdd}
N 1420 1840 1560 1840 {lab=vdd}
N 1560 1840 1700 1840 {lab=vdd}
N 1700 1840 1840 1840 {lab=vdd}
N 1840 1840 1980 1840 {lab=vdd}
N 1980 1840 2120 1840 {lab=vdd}
N 2120 1840 2260 1840 {lab=vdd}
N 2260 1840 2400 1840 {lab=vdd}
N 2400 1840 2540 1840 {lab=vdd}
N 2540 1840 2680 1840 {lab=vdd}
N 2680 1840 2820 1840 {lab=vdd}
N 2820 1840 2980 1840 {lab=vdd}
N 2980 1870 2980 1840 {lab=vdd}
N 20 1930 20 1960 {lab=vref}
N 160 1930 160 1960 {lab=vref}
N 300 1930 300 1960 {lab=vref}
N 440 1930 440 1960 {lab=vref}
N 580 1930 580 1960 {lab=vref}
N 720 1930 720 1960 {lab=vref}
N 860 1930 860 1960 {lab=vref}
N 1000 1930 1000 1960 {lab=vref}
N 1140 1930 1140 1960 {lab=vref}
N 1280 1930 1280 1960 {lab=vref}
N 1420 1930 1420 1960 {lab=vref}
N 1560 1930 1560 1960 {lab=vref}
N 1700 1930 1700 1960 {lab=vref}
N 1840 1930 1840 1960 {lab=vref}
N 1980 1930 1980 1960 {lab=vref}
N 2120 1930 2120 1960 {lab=vref}
N 2260 1930 2260 1960 {lab=vref}
N 2400 1930 2400 1960 {lab=vref}
N 2540 1930 2540 1960 {lab=vref}
N 2680 1930 2680 1960 {lab=vref}
N 2820 1930 2820 1960 {lab=vref}
N -20 1900 -20 1960 {lab=vref}
N 120 1900 120 1960 {lab=vref}
N 260 1900 260 1960 {lab=vref}
N 400 1900 400 1960 {lab=vref}
N 540 1900 540 1960 {lab=vref}
N 680 1900 680 1960 {lab=vref}
N 820 1900 820 1960 {lab=vref}
N 960 1900 960 1960 {lab=vref}
N 1100 1900 1100 1960 {lab=vref}
N 1240 1900 1240 1960 {lab=vref}
N 1380 1900 1380 1960 {lab=vref}
N 1520 1900 1520 1960 {lab=vref}
N 1660 1900 1660 1960 {lab=vref}
N 1800 1900 1800 1960 {lab=vref}
N 1940 1900 1940 1960 {lab=vref}
N 2080 1900 2080 1960 {lab=vref}
N 2220 1900 2220 1960 {lab=vref}
N 2360 1900 2360 1960 {lab=vref}
N 2500 1900 2500 1960 {lab=vref}
N 2640 1900 2640 1960 {lab=vref}
N 2780 1900 2780 1960 {lab=vref}
N -20 1960 20 1960 {lab=vref}
N 20 1960 160 1960 {lab=vref}
N 160 1960 300 1960 {lab=vref}
N 300 1960 440 1960 {lab=vref}
N 440 1960 580 1960 {lab=vref}
N 580 1960 720 1960 {lab=vref}
N 720 1960 860 1960 {lab=vref}
N 860 1960 1000 1960 {lab=vref}
N 1000 1960 1140 1960 {lab=vref}
N 1140 1960 1280 1960 {lab=vref}
N 1280 1960 1420 1960 {lab=vref}
N 1420 1960 1560 1960 {lab=vref}
N 1560 1960 1700 1960 {lab=vref}
N 1700 1960 1840 1960 {lab=vref}
N 1840 1960 1980 1960 {lab=vref}
N 1980 1960 2120 1960 {lab=vref}
N 2120 1960 2260 1960 {lab=vref}
N 2260 1960 2400 1960 {lab=vref}
N 2400 1960 2540 1960 {lab=vref}
N 2540 1960 2680 1960 {lab=vref}
N 2680 1960 2820 1960 {lab=vref}
N 2820 1960 2980 1960 {lab=vref}
N 2980 1930 2980 1960 {lab=vref}
N 20 2180 20 2220 {lab=sinkc}
N 20 2120 20 2090 {lab=vref}
N 220 2120 220 2090 {lab=vref}
N 360 2120 360 2090 {lab=vref}
N 500 2120 500 2090 {lab=vref}
N 640 2120 640 2090 {lab=vref}
N 780 2120 780 2090 {lab=vref}
N 920 2120 920 2090 {lab=vref}
N 20 2090 220 2090 {lab=vref}
N 220 2090 360 2090 {lab=vref}
N 360 2090 500 2090 {lab=vref}
N 500 2090 640 2090 {lab=vref}
N 640 2090 780 2090 {lab=vref}
N 780 2090 920 2090 {lab=vref}
N 220 2150 220 2180 {lab=vss}
N 360 2150 360 2180 {lab=vss}
N 500 2150 500 2180 {lab=vss}
N 640 2150 640 2180 {lab=vss}
N 780 2150 780 2180 {lab=vss}
N 920 2150 920 2180 {lab=vss}
N 220 2180 220 2210 {lab=vss}
N 360 2180 360 2210 {lab=vss}
N 500 2180 500 2210 {lab=vss}
N 640 2180 640 2210 {lab=vss}
N 780 2180 780 2210 {lab=vss}
N 920 2180 920 2210 {lab=vss}
N 220 2210 360 2210 {lab=vss}
N 360 2210 500 2210 {lab=vss}
N 500 2210 640 2210 {lab=vss}
N 640 2210 780 2210 {lab=vss}
N 780 2210 920 2210 {lab=vss}
N 1220 2180 1220 2220 {lab=shifta}
N 1220 2280 1220 2310 {lab=shifty}
N 1220 2310 1420 2310 {lab=shifty}
N 1420 2310 1420 2280 {lab=shifty}
N 1380 2250 1380 2190 {lab=outr}
N 1380 2190 1420 2190 {lab=outr}
N 1420 2190 1420 2220 {lab=outr}
N 1760 2210 1760 2250 {lab=foldd}
N 1760 2230 1850 2230 {lab=foldd}
N 1910 2230 1980 2230 {lab=vfold}
N 1980 2230 2040 2230 {lab=vfold}
N 20 2570 20 2540 {lab=vgfd}
N 160 2570 160 2540 {lab=vgfd}
N 300 2570 300 2540 {lab=vgfd}
N 440 2570 440 2540 {lab=vgfd}
N 580 2570 580 2540 {lab=vgfd}
N 720 2570 720 2540 {lab=vgfd}
N 860 2570 860 2540 {lab=vgfd}
N 1000 2570 1000 2540 {lab=vgfd}
N 1140 2570 1140 2540 {lab=vgfd}
N 1280 2570 1280 2540 {lab=vgfd}
N 1420 2570 1420 2540 {lab=vgfd}
N 1560 2570 1560 2540 {lab=vgfd}
N 1700 2570 1700 2540 {lab=vgfd}
N 1840 2570 1840 2540 {lab=vgfd}
N 1980 2570 1980 2540 {lab=vgfd}
N 2120 2570 2120 2540 {lab=vgfd}
N 2260 2570 2260 2540 {lab=vgfd}
N 2400 2570 2400 2540 {lab=vgfd}
N 2540 2570 2540 2540 {lab=vgfd}
N 2680 2570 2680 2540 {lab=vgfd}
N -20 2600 -20 2540 {lab=vgfd}
N 120 2600 120 2540 {lab=vgfd}
N 260 2600 260 2540 {lab=vgfd}
N 400 2600 400 2540 {lab=vgfd}
N 540 2600 540 2540 {lab=vgfd}
N 680 2600 680 2540 {lab=vgfd}
N 820 2600 820 2540 {lab=vgfd}
N 960 2600 960 2540 {lab=vgfd}
N 1100 2600 1100 2540 {lab=vgfd}
N 1240 2600 1240 2540 {lab=vgfd}
N 1380 2600 1380 2540 {lab=vgfd}
N 1520 2600 1520 2540 {lab=vgfd}
N 1660 2600 1660 2540 {lab=vgfd}
N 1800 2600 1800 2540 {lab=vgfd}
N 1940 2600 1940 2540 {lab=vgfd}
N 2080 2600 2080 2540 {lab=vgfd}
N 2220 2600 2220 2540 {lab=vgfd}
N 2360 2600 2360 2540 {lab=vgfd}
N 2500 2600 2500 2540 {lab=vgfd}
N 2640 2600 2640 2540 {lab=vgfd}
N -20 2540 20 2540 {lab=vgfd}
N 20 2540 160 2540 {lab=vgfd}
N 160 2540 300 2540 {lab=vgfd}
N 300 2540 440 2540 {lab=vgfd}
N 440 2540 580 2540 {lab=vgfd}
N 580 2540 720 2540 {lab=vgfd}
N 720 2540 860 2540 {lab=vgfd}
N 860 2540 1000 2540 {lab=vgfd}
N 1000 2540 1140 2540 {lab=vgfd}
N 1140 2540 1280 2540 {lab=vgfd}
N 1280 2540 1420 2540 {lab=vgfd}
N 1420 2540 1560 2540 {lab=vgfd}
N 1560 2540 1700 2540 {lab=vgfd}
N 1700 2540 1840 2540 {lab=vgfd}
N 1840 2540 1980 2540 {lab=vgfd}
N 1980 2540 2120 2540 {lab=vgfd}
N 2120 2540 2260 2540 {lab=vgfd}
N 2260 2540 2400 2540 {lab=vgfd}
N 2400 2540 2540 2540 {lab=vgfd}
N 2540 2540 2680 2540 {lab=vgfd}
N 2680 2540 2820 2540 {lab=vgfd}
N 2880 2540 2960 2540 {lab=vgf}
N 2960 2540 3020 2540 {lab=vgf}
N 20 2630 20 2660 {lab=outr}
N 160 2630 160 2660 {lab=outr}
N 300 2630 300 2660 {lab=outr}
N 440 2630 440 2660 {lab=outr}
N 580 2630 580 2660 {lab=outr}
N 720 2630 720 2660 {lab=outr}
N 860 2630 860 2660 {lab=outr}
N 1000 2630 1000 2660 {lab=outr}
N 1140 2630 1140 2660 {lab=outr}
N 1280 2630 1280 2660 {lab=outr}
N 1420 2630 1420 2660 {lab=outr}
N 1560 2630 1560 2660 {lab=outr}
N 1700 2630 1700 2660 {lab=outr}
N 1840 2630 1840 2660 {lab=outr}
N 1980 2630 1980 2660 {lab=outr}
N 2120 2630 2120 2660 {lab=outr}
N 2260 2630 2260 2660 {lab=outr}
N 2400 2630 2400 2660 {lab=outr}
N 2540 2630 2540 2660 {lab=outr}
N 2680 2630 2680 2660 {lab=outr}
N 20 2660 160 2660 {lab=outr}
N 160 2660 300 2660 {lab=outr}
N 300 2660 440 2660 {lab=outr}
N 440 2660 580 2660 {lab=outr}
N 580 2660 720 2660 {lab=outr}
N 720 2660 860 2660 {lab=outr}
N 860 2660 1000 2660 {lab=outr}
N 1000 2660 1140 2660 {lab=outr}
N 1140 2660 1280 2660 {lab=outr}
N 1280 2660 1420 2660 {lab=outr}
N 1420 2660 1560 2660 {lab=outr}
N 1560 2660 1700 2660 {lab=outr}
N 1700 2660 1840 2660 {lab=outr}
N 1840 2660 1980 2660 {lab=outr}
N 1980 2660 2120 2660 {lab=outr}
N 2120 2660 2260 2660 {lab=outr}
N 2260 2660 2400 2660 {lab=outr}
N 2400 2660 2540 2660 {lab=outr}
N 2540 2660 2680 2660 {lab=outr}
C {ipin.sym} -760 -1140 0 0 {name=p1 lab=ibias}
C {opin.sym} -740 -1110 0 0 {name=p2 lab=vgf}
C {opin.sym} -740 -1080 0 0 {name=p3 lab=vref}
C {opin.sym} -740 -1050 0 0 {name=p4 lab=vbl}
C {opin.sym} -740 -1020 0 0 {name=p5 lab=nbias}
C {opin.sym} -740 -990 0 0 {name=p6 lab=vsink}
C {opin.sym} -740 -960 0 0 {name=p7 lab=vcascp}
C {opin.sym} -740 -930 0 0 {name=p8 lab=vload}
C {opin.sym} -740 -900 0 0 {name=p9 lab=vfold}
C {opin.sym} -740 -870 0 0 {name=p10 lab=vloadc}
C {opin.sym} -740 -840 0 0 {name=p11 lab=vfollow}
C {opin.sym} -740 -810 0 0 {name=p12 lab=vco}
C {iopin.sym} -740 -780 0 0 {name=p13 lab=vdd}
C {iopin.sym} -740 -750 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mnmaster l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=Mnmasterc l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mnload l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=Mnloadc l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mnloadref l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=Mnloadrefc l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mnfollow l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=Mnfollowc l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mncascp l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mnshift l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1600 -220 0 0 {name=Rncasc w=1u l=270u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -100 0 0 {name=Mncasc l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 20 0 0 {name=Mncascm l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1720 -130 0 0 {name=Cncasc model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -550 0 0 {name=Mpmaster l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -550 0 0 {name=Mpnbias l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -550 0 0 {name=Mpsink l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -550 0 0 {name=Mpvgf l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -550 0 0 {name=Mpshift l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mnbias l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 150 450 3 0 {name=Rnbias w=0.5u l=1946u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 240 480 0 0 {name=Cnbias model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=Mpfollow l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 500 0 0 {name=Cfollow model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 420 0 0 {name=Mpco l=2u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 540 0 0 {name=Mcor l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 510 0 0 {name=Cco model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=Rvbl1 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 480 0 0 {name=Rvbl2 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 560 0 0 {name=Rvbl3 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 640 0 0 {name=Rvbl4 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 720 0 0 {name=Rvbl5 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=Rvbl6 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 800 2 1 {name=Rvbl7 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 720 2 1 {name=Rvbl8 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 640 2 1 {name=Rvbl9 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 560 2 1 {name=Rvbl10 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 480 2 1 {name=Rvbl11 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 400 2 1 {name=Rvbl12 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=Rvbl13 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 480 0 0 {name=Rvbl14 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 560 0 0 {name=Rvbl15 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 640 0 0 {name=Rvbl16 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 720 0 0 {name=Rvbl17 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 800 0 0 {name=Rvbl18 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 800 2 1 {name=Rvbl19 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 720 2 1 {name=Rvbl20 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 640 2 1 {name=Rvbl21 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 560 2 1 {name=Rvbl22 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 480 2 1 {name=Rvbl23 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 400 2 1 {name=Rvbl24 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2360 790 0 0 {name=Cvbl model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Msinkr l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 1400 0 0 {name=Rsinkr w=1u l=28.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 150 1240 3 0 {name=Rsinkf w=0.5u l=1946u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 260 1270 0 0 {name=Csinkf model=cap_cmim w=163u l=163u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 1160 0 0 {name=Rloadr w=1u l=26.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1260 0 0 {name=Mloadr l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 950 1320 3 0 {name=Rloadf w=0.5u l=1946u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1060 1290 0 0 {name=Cloadf model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1460 1300 0 0 {name=Rloadref w=1u l=95u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1580 1300 0 0 {name=Cloadref model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1200 0 0 {name=M1c l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1320 0 0 {name=Mcascpr l=0.13u w=110u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2050 1370 3 0 {name=Rcascpf w=0.5u l=1946u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2160 1340 0 0 {name=Ccascp model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=M1r_1 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1900 0 0 {name=M1r_2 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1900 0 0 {name=M1r_3 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1900 0 0 {name=M1r_4 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1900 0 0 {name=M1r_5 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1900 0 0 {name=M1r_6 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1900 0 0 {name=M1r_7 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1900 0 0 {name=M1r_8 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1900 0 0 {name=M1r_9 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1900 0 0 {name=M1r_10 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1900 0 0 {name=M1r_11 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1900 0 0 {name=M1r_12 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1900 0 0 {name=M1r_13 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1900 0 0 {name=M1r_14 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1900 0 0 {name=M1r_15 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1900 0 0 {name=M1r_16 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1900 0 0 {name=M1r_17 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1900 0 0 {name=M1r_18 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1900 0 0 {name=M1r_19 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1900 0 0 {name=M1r_20 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1900 0 0 {name=M1r_21 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2980 1900 0 0 {name=Cvref model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=Msinkc l=2u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 2250 0 0 {name=Rsinkc w=5u l=9.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2150 0 0 {name=Mcoc_1 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2150 0 0 {name=Mcoc_2 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2150 0 0 {name=Mcoc_3 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2150 0 0 {name=Mcoc_4 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2150 0 0 {name=Mcoc_5 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2150 0 0 {name=Mcoc_6 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2150 0 0 {name=Mshifta l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1220 2250 0 0 {name=Rshifta w=1u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2250 0 0 {name=Mshiftb l=1u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1760 2180 0 0 {name=Rfoldt w=0.5u l=1148u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1760 2280 0 0 {name=Rfoldb w=0.5u l=797u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 2230 3 0 {name=Rfoldf w=0.5u l=1946u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1980 2260 0 0 {name=Cfold model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=Mf1 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2600 0 0 {name=Mf2 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 2600 0 0 {name=Mf3 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=Mf4 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2600 0 0 {name=Mf5 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2600 0 0 {name=Mf6 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=Mf7 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2600 0 0 {name=Mf8 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2600 0 0 {name=Mf9 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=Mf10 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=Mf11 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2600 0 0 {name=Mf12 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=Mf13 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2600 0 0 {name=Mf14 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 2600 0 0 {name=Mf15 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=Mf16 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2600 0 0 {name=Mf17 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2600 0 0 {name=Mf18 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2600 0 0 {name=Mf19 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 2600 0 0 {name=Mf20 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2850 2540 3 0 {name=Rvgf w=0.5u l=195u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2960 2570 0 0 {name=Cvgf model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 580 0 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 780 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 1180 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 1220 60 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 220 -60 0 1 {name=l9 lab=pmasterc}
C {lab_pin.sym} 420 -60 0 1 {name=l10 lab=loadc}
C {lab_pin.sym} 620 -60 0 1 {name=l11 lab=loadrefc}
C {lab_pin.sym} 820 -60 0 1 {name=l12 lab=followc}
C {lab_pin.sym} 180 -120 0 0 {name=l13 lab=ncasc}
C {lab_pin.sym} 380 -120 0 0 {name=l14 lab=ncasc}
C {lab_pin.sym} 580 -120 0 0 {name=l15 lab=ncasc}
C {lab_pin.sym} 780 -120 0 0 {name=l16 lab=ncasc}
C {lab_pin.sym} 220 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 220 -190 0 1 {name=l21 lab=pref}
C {lab_pin.sym} 420 -190 0 1 {name=l22 lab=loadg}
C {lab_pin.sym} 620 -190 0 1 {name=l23 lab=vloadc}
C {lab_pin.sym} 820 -190 0 1 {name=l24 lab=vfollow}
C {lab_pin.sym} 1020 -70 0 1 {name=l25 lab=cascpd}
C {lab_pin.sym} 1220 -70 0 1 {name=l26 lab=shifty}
C {lab_pin.sym} 1600 -250 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1660 -160 0 0 {name=l28 lab=ncasc}
C {lab_pin.sym} 1600 -100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1600 -40 0 1 {name=l30 lab=ncascm}
C {lab_pin.sym} 1600 50 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 220 -500 0 1 {name=l33 lab=pref}
C {lab_pin.sym} 480 -550 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 780 -550 0 0 {name=l35 lab=pref}
C {lab_pin.sym} 1080 -550 0 0 {name=l36 lab=pref}
C {lab_pin.sym} 1380 -550 0 0 {name=l37 lab=pref}
C {lab_pin.sym} 520 -520 0 1 {name=l38 lab=nbiasd}
C {lab_pin.sym} 820 -520 0 1 {name=l39 lab=sinkg}
C {lab_pin.sym} 1120 -520 0 1 {name=l40 lab=vgfd}
C {lab_pin.sym} 1420 -520 0 1 {name=l41 lab=outr}
C {lab_pin.sym} 220 -610 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 70 450 0 0 {name=l44 lab=nbiasd}
C {lab_pin.sym} 240 510 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 300 450 0 1 {name=l46 lab=nbias}
C {lab_pin.sym} 620 440 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 780 550 0 1 {name=l48 lab=vfollow}
C {lab_pin.sym} 1020 360 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 980 420 0 0 {name=l50 lab=pref}
C {lab_pin.sym} 1020 570 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1120 540 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1180 480 0 1 {name=l53 lab=vco}
C {lab_pin.sym} 1600 370 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1600 440 0 0 {name=l55 lab=vblt1}
C {lab_pin.sym} 1600 520 0 0 {name=l56 lab=vblt2}
C {lab_pin.sym} 1600 600 0 0 {name=l57 lab=vblt3}
C {lab_pin.sym} 1600 680 0 0 {name=l58 lab=vblt4}
C {lab_pin.sym} 1600 760 0 0 {name=l59 lab=vblt5}
C {lab_pin.sym} 1700 860 0 0 {name=l60 lab=vblt6}
C {lab_pin.sym} 1800 760 0 0 {name=l61 lab=vblt7}
C {lab_pin.sym} 1800 680 0 0 {name=l62 lab=vblt8}
C {lab_pin.sym} 1800 600 0 0 {name=l63 lab=vblt9}
C {lab_pin.sym} 1800 520 0 0 {name=l64 lab=vblt10}
C {lab_pin.sym} 1800 440 0 0 {name=l65 lab=vblt11}
C {lab_pin.sym} 1900 340 0 0 {name=l66 lab=vblt12}
C {lab_pin.sym} 2000 440 0 0 {name=l67 lab=vblt13}
C {lab_pin.sym} 2000 520 0 0 {name=l68 lab=vblt14}
C {lab_pin.sym} 2000 600 0 0 {name=l69 lab=vblt15}
C {lab_pin.sym} 2000 680 0 0 {name=l70 lab=vblt16}
C {lab_pin.sym} 2000 760 0 0 {name=l71 lab=vblt17}
C {lab_pin.sym} 2100 860 0 0 {name=l72 lab=vblt18}
C {lab_pin.sym} 2280 760 0 0 {name=l73 lab=vbl}
C {lab_pin.sym} 2200 680 0 0 {name=l74 lab=vblb1}
C {lab_pin.sym} 2200 600 0 0 {name=l75 lab=vblb2}
C {lab_pin.sym} 2200 520 0 0 {name=l76 lab=vblb3}
C {lab_pin.sym} 2200 440 0 0 {name=l77 lab=vblb4}
C {lab_pin.sym} 2200 370 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2360 820 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 60 1240 0 0 {name=l81 lab=sinkg}
C {lab_pin.sym} 20 1350 0 1 {name=l82 lab=sinkr}
C {lab_pin.sym} 20 1430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 260 1300 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 320 1240 0 1 {name=l85 lab=vsink}
C {lab_pin.sym} 820 1130 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 820 1210 0 1 {name=l87 lab=loadr}
C {lab_pin.sym} 820 1260 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 870 1320 0 0 {name=l89 lab=loadg}
C {lab_pin.sym} 1060 1260 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1120 1320 0 1 {name=l91 lab=vload}
C {lab_pin.sym} 1460 1270 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1580 1270 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1640 1360 0 1 {name=l94 lab=vloadc}
C {lab_pin.sym} 1920 1140 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1920 1270 0 1 {name=l96 lab=cascps}
C {lab_pin.sym} 1920 1320 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1970 1370 0 0 {name=l98 lab=cascpd}
C {lab_pin.sym} 2160 1310 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2220 1370 0 1 {name=l100 lab=vcascp}
C {lab_pin.sym} 20 1840 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -20 1960 0 0 {name=l102 lab=vref}
C {lab_pin.sym} 20 2090 0 0 {name=l103 lab=vref}
C {lab_pin.sym} -20 2150 0 0 {name=l104 lab=vsink}
C {lab_pin.sym} 20 2150 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l106 lab=sinkc}
C {lab_pin.sym} 20 2280 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 180 2150 0 0 {name=l108 lab=vco}
C {lab_pin.sym} 320 2150 0 0 {name=l109 lab=vco}
C {lab_pin.sym} 460 2150 0 0 {name=l110 lab=vco}
C {lab_pin.sym} 600 2150 0 0 {name=l111 lab=vco}
C {lab_pin.sym} 740 2150 0 0 {name=l112 lab=vco}
C {lab_pin.sym} 880 2150 0 0 {name=l113 lab=vco}
C {lab_pin.sym} 920 2210 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1220 2120 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1180 2150 0 0 {name=l116 lab=vref}
C {lab_pin.sym} 1220 2150 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l118 lab=shifta}
C {lab_pin.sym} 1320 2310 0 0 {name=l119 lab=shifty}
C {lab_pin.sym} 1420 2250 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1420 2190 0 1 {name=l121 lab=outr}
C {lab_pin.sym} 1760 2150 0 0 {name=l122 lab=outr}
C {lab_pin.sym} 1760 2310 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1800 2230 0 0 {name=l124 lab=foldd}
C {lab_pin.sym} 1980 2290 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2040 2230 0 1 {name=l126 lab=vfold}
C {lab_pin.sym} -20 2540 0 0 {name=l127 lab=vgfd}
C {lab_pin.sym} 20 2660 0 0 {name=l128 lab=outr}
C {lab_pin.sym} 20 2600 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 160 2600 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 300 2600 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 440 2600 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 580 2600 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 720 2600 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 860 2600 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1000 2600 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1140 2600 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1280 2600 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1420 2600 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1560 2600 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1700 2600 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1840 2600 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1980 2600 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2120 2600 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2260 2600 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2400 2600 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2540 2600 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2680 2600 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 2960 2600 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 3020 2540 0 1 {name=l150 lab=vgf}
