v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier} -560 -1760 0 0 0.8 0.8 {}
T {Levels and currents at tt (1.2 V, 27 C) from the CSA testbench with its bias cell, feedback and stand-in shaper load:
signoff sim signoff/bodrin.toml csa_op --corner tt --schematic} -560 -1680 0 0 0.25 0.25 {layer=4}
C {iopin.sym} -560 -1500 0 0 {name=p1 lab=in}
C {iopin.sym} -560 -1470 0 0 {name=p2 lab=out}
C {iopin.sym} -560 -1440 0 0 {name=p3 lab=outb}
C {iopin.sym} -560 -1410 0 0 {name=p4 lab=b1}
C {iopin.sym} -560 -1380 0 0 {name=p5 lab=g3}
C {iopin.sym} -560 -1350 0 0 {name=p6 lab=b2}
C {iopin.sym} -560 -1320 0 0 {name=p7 lab=g4c}
C {iopin.sym} -560 -1290 0 0 {name=p8 lab=vsink}
C {iopin.sym} -560 -1260 0 0 {name=p9 lab=vcascp}
C {iopin.sym} -560 -1230 0 0 {name=p10 lab=vload}
C {iopin.sym} -560 -1200 0 0 {name=p11 lab=vfold}
C {iopin.sym} -560 -1170 0 0 {name=p12 lab=vloadc}
C {iopin.sym} -560 -1140 0 0 {name=p13 lab=vfollow}
C {iopin.sym} -560 -1110 0 0 {name=p14 lab=vco}
C {iopin.sym} -560 -1080 0 0 {name=p15 lab=nbias}
C {iopin.sym} -560 -1050 0 0 {name=p16 lab=vdd}
C {iopin.sym} -560 -1020 0 0 {name=p17 lab=vss}
T {Bias inputs at tt:
vsink 0.299 V, vcascp 0.434 V,
vload 0.715 V, vfold 0.259 V,
vloadc 0.953 V, vfollow 0.841 V,
vco 0.269 V, nbias 0.420 V} -560 -980 0 0 0.25 0.25 {layer=4}

T {Input device} 0 -1580 0 0 0.5 0.5 {}
T {Size and current from the noise budget (make budget CDET=20p TPEAK=90n): 1.5 mA in 399 fingers of 10 um.
19 instances of 21 fingers, so that the length mismatch of each averages out against M1's replica in the bias cell.} 300 -1575 0 0 0.2 0.2 {layer=8}
T {1.495 mA in all, 78.7 uA each} 1500 -1575 0 0 0.25 0.25 {layer=4}
N -60 -1480 2900 -1480 {lab=vdd}
C {lab_pin.sym} -60 -1480 0 0 {name=l1 lab=vdd}
N 20 -1320 2900 -1320 {lab=d1}
C {lab_pin.sym} 2900 -1320 0 1 {name=l2 lab=d1}
T {d1 0.908 V} 2960 -1310 0 0 0.25 0.25 {layer=4}
T {in 0.814 V} -160 -1380 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1400 0 0 {name=M1_1 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -1400 20 -1480 {lab=vdd}
N 20 -1370 20 -1320 {lab=d1}
C {lab_pin.sym} -20 -1400 0 0 {name=l3 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1400 0 0 {name=M1_2 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -1400 180 -1480 {lab=vdd}
N 180 -1370 180 -1320 {lab=d1}
C {lab_pin.sym} 140 -1400 0 0 {name=l4 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -1400 0 0 {name=M1_3 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 -1400 340 -1480 {lab=vdd}
N 340 -1370 340 -1320 {lab=d1}
C {lab_pin.sym} 300 -1400 0 0 {name=l5 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1400 0 0 {name=M1_4 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -1400 500 -1480 {lab=vdd}
N 500 -1370 500 -1320 {lab=d1}
C {lab_pin.sym} 460 -1400 0 0 {name=l6 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1400 0 0 {name=M1_5 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 -1400 660 -1480 {lab=vdd}
N 660 -1370 660 -1320 {lab=d1}
C {lab_pin.sym} 620 -1400 0 0 {name=l7 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1400 0 0 {name=M1_6 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -1400 820 -1480 {lab=vdd}
N 820 -1370 820 -1320 {lab=d1}
C {lab_pin.sym} 780 -1400 0 0 {name=l8 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1400 0 0 {name=M1_7 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 -1400 980 -1480 {lab=vdd}
N 980 -1370 980 -1320 {lab=d1}
C {lab_pin.sym} 940 -1400 0 0 {name=l9 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -1400 0 0 {name=M1_8 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -1400 1140 -1480 {lab=vdd}
N 1140 -1370 1140 -1320 {lab=d1}
C {lab_pin.sym} 1100 -1400 0 0 {name=l10 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -1400 0 0 {name=M1_9 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -1400 1300 -1480 {lab=vdd}
N 1300 -1370 1300 -1320 {lab=d1}
C {lab_pin.sym} 1260 -1400 0 0 {name=l11 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -1400 0 0 {name=M1_10 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 -1400 1460 -1480 {lab=vdd}
N 1460 -1370 1460 -1320 {lab=d1}
C {lab_pin.sym} 1420 -1400 0 0 {name=l12 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1400 0 0 {name=M1_11 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -1400 1620 -1480 {lab=vdd}
N 1620 -1370 1620 -1320 {lab=d1}
C {lab_pin.sym} 1580 -1400 0 0 {name=l13 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -1400 0 0 {name=M1_12 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1780 -1400 1780 -1480 {lab=vdd}
N 1780 -1370 1780 -1320 {lab=d1}
C {lab_pin.sym} 1740 -1400 0 0 {name=l14 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -1400 0 0 {name=M1_13 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 -1400 1940 -1480 {lab=vdd}
N 1940 -1370 1940 -1320 {lab=d1}
C {lab_pin.sym} 1900 -1400 0 0 {name=l15 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -1400 0 0 {name=M1_14 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2100 -1400 2100 -1480 {lab=vdd}
N 2100 -1370 2100 -1320 {lab=d1}
C {lab_pin.sym} 2060 -1400 0 0 {name=l16 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -1400 0 0 {name=M1_15 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2260 -1400 2260 -1480 {lab=vdd}
N 2260 -1370 2260 -1320 {lab=d1}
C {lab_pin.sym} 2220 -1400 0 0 {name=l17 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1400 0 0 {name=M1_16 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -1400 2420 -1480 {lab=vdd}
N 2420 -1370 2420 -1320 {lab=d1}
C {lab_pin.sym} 2380 -1400 0 0 {name=l18 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -1400 0 0 {name=M1_17 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 -1400 2580 -1480 {lab=vdd}
N 2580 -1370 2580 -1320 {lab=d1}
C {lab_pin.sym} 2540 -1400 0 0 {name=l19 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -1400 0 0 {name=M1_18 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2740 -1400 2740 -1480 {lab=vdd}
N 2740 -1370 2740 -1320 {lab=d1}
C {lab_pin.sym} 2700 -1400 0 0 {name=l20 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -1400 0 0 {name=M1_19 l=0.13u w=210u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 -1400 2900 -1480 {lab=vdd}
N 2900 -1370 2900 -1320 {lab=d1}
C {lab_pin.sym} 2860 -1400 0 0 {name=l21 lab=in}

T {NMOS input} 60 -1260 0 0 0.5 0.5 {}
T {AC-coupled, takes 0.85 mA of M1's current at d1 and adds its gm to M1's.
L = 0.3 um gives about three times M1's gm per gate capacitance.
8 instances for the match to the replica.} 60 -1200 0 0 0.2 0.2 {layer=8}
T {0.849 mA in all} 620 -1200 0 0 0.25 0.25 {layer=4}
N 20 -1320 20 -1080 {lab=d1}
N 20 -1080 1140 -1080 {lab=d1}
N 20 -920 1200 -920 {lab=vss}
C {lab_pin.sym} 1200 -920 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=M6_1 l=0.3u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -1030 20 -1080 {lab=d1}
N 20 -1000 20 -920 {lab=vss}
C {lab_pin.sym} -20 -1000 0 0 {name=l23 lab=gco}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -1000 0 0 {name=M6_2 l=0.3u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -1030 180 -1080 {lab=d1}
N 180 -1000 180 -920 {lab=vss}
C {lab_pin.sym} 140 -1000 0 0 {name=l24 lab=gco}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -1000 0 0 {name=M6_3 l=0.3u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -1030 340 -1080 {lab=d1}
N 340 -1000 340 -920 {lab=vss}
C {lab_pin.sym} 300 -1000 0 0 {name=l25 lab=gco}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -1000 0 0 {name=M6_4 l=0.3u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -1030 500 -1080 {lab=d1}
N 500 -1000 500 -920 {lab=vss}
C {lab_pin.sym} 460 -1000 0 0 {name=l26 lab=gco}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1000 0 0 {name=M6_5 l=0.3u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -1030 660 -1080 {lab=d1}
N 660 -1000 660 -920 {lab=vss}
C {lab_pin.sym} 620 -1000 0 0 {name=l27 lab=gco}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1000 0 0 {name=M6_6 l=0.3u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -1030 820 -1080 {lab=d1}
N 820 -1000 820 -920 {lab=vss}
C {lab_pin.sym} 780 -1000 0 0 {name=l28 lab=gco}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1000 0 0 {name=M6_7 l=0.3u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -1030 980 -1080 {lab=d1}
N 980 -1000 980 -920 {lab=vss}
C {lab_pin.sym} 940 -1000 0 0 {name=l29 lab=gco}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -1000 0 0 {name=M6_8 l=0.3u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 -1030 1140 -1080 {lab=d1}
N 1140 -1000 1140 -920 {lab=vss}
C {lab_pin.sym} 1100 -1000 0 0 {name=l30 lab=gco}

T {Coupling capacitor and gate bias} 1260 -1260 0 0 0.5 0.5 {}
T {Cc: about 10 pF, large against the 1.4 pF of the NMOS gates, so the gate follows in.} 1260 -1200 0 0 0.2 0.2 {layer=8}
T {Rg: about 5.4 Mohm in eleven segments from the NMOS input level of the bias cell.
Its current noise moves the NMOS gate, which the loop refers to in, and falls as Rg grows.
After power-up, gco settles about twice as slowly as Rg Cc, so the start-up switch holds it at vco
until the CSA leaves the supply.
rhigh rather than rppd, because the substrate capacitance along a line five times longer makes the segments
near gco act as a much smaller resistor in the shaper's band.} 1500 -1160 0 0 0.2 0.2 {layer=8}
N 1300 -1030 1300 -1080 {lab=in}
C {lab_pin.sym} 1300 -1080 0 0 {name=l31 lab=in}
C {sg13g2_pr/cap_cmim.sym} 1300 -1000 0 0 {name=Cc model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
N 1300 -970 1300 -900 {lab=gco}
N 1300 -900 1410 -900 {lab=gco}
C {lab_pin.sym} 1300 -900 0 0 {name=l32 lab=gco}
T {gco 0.270 V} 1180 -880 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rhigh.sym} 1440 -900 1 1 {name=Rg11 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1470 -900 1550 -900 {lab=rg10}
C {lab_pin.sym} 1510 -900 0 1 {name=l33 lab=rg10}
C {sg13g2_pr/rhigh.sym} 1580 -900 1 1 {name=Rg10 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1610 -900 1690 -900 {lab=rg9}
C {lab_pin.sym} 1650 -900 0 1 {name=l34 lab=rg9}
C {sg13g2_pr/rhigh.sym} 1720 -900 1 1 {name=Rg9 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1750 -900 1830 -900 {lab=rg8}
C {lab_pin.sym} 1790 -900 0 1 {name=l35 lab=rg8}
C {sg13g2_pr/rhigh.sym} 1860 -900 1 1 {name=Rg8 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1890 -900 1970 -900 {lab=rg7}
C {lab_pin.sym} 1930 -900 0 1 {name=l36 lab=rg7}
C {sg13g2_pr/rhigh.sym} 2000 -900 1 1 {name=Rg7 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2030 -900 2110 -900 {lab=rg6}
C {lab_pin.sym} 2070 -900 0 1 {name=l37 lab=rg6}
C {sg13g2_pr/rhigh.sym} 2140 -900 1 1 {name=Rg6 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2170 -900 2250 -900 {lab=rg5}
C {lab_pin.sym} 2210 -900 0 1 {name=l38 lab=rg5}
C {sg13g2_pr/rhigh.sym} 2280 -900 1 1 {name=Rg5 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2310 -900 2390 -900 {lab=rg4}
C {lab_pin.sym} 2350 -900 0 1 {name=l39 lab=rg4}
C {sg13g2_pr/rhigh.sym} 2420 -900 1 1 {name=Rg4 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2450 -900 2530 -900 {lab=rg3}
C {lab_pin.sym} 2490 -900 0 1 {name=l40 lab=rg3}
C {sg13g2_pr/rhigh.sym} 2560 -900 1 1 {name=Rg3 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2590 -900 2670 -900 {lab=rg2}
C {lab_pin.sym} 2630 -900 0 1 {name=l41 lab=rg2}
C {sg13g2_pr/rhigh.sym} 2700 -900 1 1 {name=Rg2 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2730 -900 2810 -900 {lab=rg1}
C {lab_pin.sym} 2770 -900 0 1 {name=l42 lab=rg1}
C {sg13g2_pr/rhigh.sym} 2840 -900 1 1 {name=Rg1 w=0.5u l=166u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2870 -900 2940 -900 {lab=vco}
C {lab_pin.sym} 2940 -900 0 1 {name=l43 lab=vco}
T {vco 0.269 V, no DC current in Rg} 2960 -890 0 0 0.25 0.25 {layer=4}

T {Load} -60 -760 0 0 0.5 0.5 {}
T {0.17 mA, because ff and hot
leave the load stack only 0.45 V.
R4: 70 mV of degeneration keeps
the load's noise small.
M4: wide for a saturation voltage
near 0.14 V.
M4c: narrow for a small
capacitance at out.} -60 -700 0 0 0.2 0.2 {layer=8}
N 420 -650 420 -680 {lab=vdd}
C {lab_pin.sym} 420 -680 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/rppd.sym} 420 -620 0 0 {name=R4 w=3.4u l=5.1u model=rppd body=vss spiceprefix=X b=0 m=1}
N 420 -590 420 -550 {lab=load}
C {lab_pin.sym} 420 -570 0 0 {name=l51 lab=load}
T {1.132 V} 300 -590 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -520 0 0 {name=M4 l=1u w=680u ng=68 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -520 0 0 {name=l52 lab=vload}
C {lab_pin.sym} 420 -520 0 1 {name=l53 lab=vdd}
N 420 -490 420 -450 {lab=loadc}
C {lab_pin.sym} 420 -470 0 0 {name=l54 lab=loadc}
T {0.952 V} 300 -490 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -420 0 0 {name=M4c l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -420 0 0 {name=l55 lab=g4c}
C {lab_pin.sym} 420 -420 0 1 {name=l56 lab=vdd}
T {167 uA} 480 -460 0 0 0.25 0.25 {layer=4}

T {NMOS cascode} 500 -320 0 0 0.4 0.4 {}
T {0.17 mA. Narrow and short, because its
drain and overlap capacitance at out
sets the loop crossover.} 500 -290 0 0 0.2 0.2 {layer=8}
N 420 -390 420 -330 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M3 l=0.4u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l57 lab=g3}
C {lab_pin.sym} 420 -300 0 1 {name=l58 lab=vss}
T {167 uA} 480 -240 0 0 0.25 0.25 {layer=4}
N 420 -270 420 -210 {lab=fold}

T {Fold sink} 500 -200 0 0 0.4 0.4 {}
T {M5: 0.8 mA, wide for a low saturation voltage
at ss and cold, long for output resistance.
R5: about 40 mV of degeneration, which leaves
20 mV above saturation at ss and hot.} 500 -170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=M5 l=2u w=1600u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l59 lab=vsink}
C {lab_pin.sym} 420 -180 0 1 {name=l60 lab=vss}
T {814 uA} 480 -100 0 0 0.25 0.25 {layer=4}
N 420 -150 420 -110 {lab=sink}
C {lab_pin.sym} 420 -130 0 0 {name=l61 lab=sink}
T {37.6 mV} 300 -150 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 420 -80 0 0 {name=R5 w=18.4u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
N 420 -50 420 -20 {lab=vss}
C {lab_pin.sym} 420 -20 0 0 {name=l62 lab=vss}

T {Cascode} 60 -400 0 0 0.4 0.4 {}
T {Carries the difference of
M1's and M6's currents
into the fold node.} 60 -230 0 0 0.2 0.2 {layer=8}
N 220 -330 220 -370 {lab=d1}
C {lab_pin.sym} 220 -370 0 0 {name=l63 lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M2 l=0.13u w=2000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l64 lab=vcascp}
C {lab_pin.sym} 220 -300 0 1 {name=l65 lab=vdd}
T {647 uA} 120 -270 0 0 0.25 0.25 {layer=4}
N 220 -270 220 -240 {lab=fold}
N 220 -240 420 -240 {lab=fold}
C {lab_pin.sym} 320 -240 0 0 {name=l66 lab=fold}
T {0.256 V} 300 -225 0 0 0.25 0.25 {layer=4}

N 420 -360 700 -360 {lab=out}
N 700 -360 700 -420 {lab=out}
N 700 -420 780 -420 {lab=out}
C {lab_pin.sym} 560 -360 0 1 {name=l67 lab=out}
T {0.640 V} 600 -395 0 0 0.25 0.25 {layer=4}

T {Output follower} 760 -700 0 0 0.4 0.4 {}
T {Keeps Cpz and Rd from loading out inside the CSA loop.
Mfol: bulk on source for a gain near 1,
which the pole-zero ratio depends on.
Mfols: 20 uA at a saturation voltage near 0.1 V,
because ss and cold leave it about 0.15 V.} 760 -670 0 0 0.2 0.2 {layer=8}
N 820 -550 820 -580 {lab=vdd}
C {lab_pin.sym} 820 -580 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -520 0 0 {name=Mfols l=1u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -520 0 0 {name=l71 lab=vfollow}
C {lab_pin.sym} 820 -520 0 1 {name=l72 lab=vdd}
N 820 -490 820 -420 {lab=outb}
N 820 -470 900 -470 {lab=outb}
C {lab_pin.sym} 900 -470 0 1 {name=l73 lab=outb}
T {1.006 V} 920 -460 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=Mfol l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -390 820 -360 {lab=vss}
C {lab_pin.sym} 820 -360 0 1 {name=l74 lab=vss}
T {19.7 uA} 840 -340 0 0 0.25 0.25 {layer=4}

T {Booster of the NMOS cascode} 1100 -780 0 0 0.4 0.4 {}
T {PMOS pair, because the fold node sits at 0.2 V at ss and cold.
b1 reaches g3 only at the level above, so that a testbench can open the loop there.} 1100 -750 0 0 0.2 0.2 {layer=8}
N 1320 -650 1320 -680 {lab=vdd}
C {lab_pin.sym} 1320 -680 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/rppd.sym} 1320 -620 0 0 {name=Rb1 w=2u l=3.73u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1320 -590 1320 -550 {lab=b1s}
C {lab_pin.sym} 1320 -570 0 0 {name=l81 lab=b1s}
T {1.131 V} 1200 -590 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -520 0 0 {name=Mb1t l=1u w=540u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -520 0 0 {name=l82 lab=vload}
C {lab_pin.sym} 1320 -520 0 1 {name=l83 lab=vdd}
T {134 uA} 1400 -560 0 0 0.25 0.25 {layer=4}
N 1320 -490 1320 -460 {lab=b1t}
N 1220 -460 1420 -460 {lab=b1t}
C {lab_pin.sym} 1370 -460 0 1 {name=l84 lab=b1t}
T {0.795 V} 1450 -470 0 0 0.25 0.25 {layer=4}
N 1220 -460 1220 -430 {lab=b1t}
N 1420 -460 1420 -430 {lab=b1t}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Mb1a l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l85 lab=vfold}
C {lab_pin.sym} 1220 -400 0 1 {name=l86 lab=vdd}
T {66.4 uA} 1100 -360 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -400 0 1 {name=Mb1b l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -400 0 1 {name=l87 lab=fold}
C {lab_pin.sym} 1420 -400 0 0 {name=l88 lab=vdd}
T {67.7 uA} 1480 -380 0 0 0.25 0.25 {layer=4}
N 1220 -370 1220 -290 {lab=b1d}
N 1420 -370 1420 -290 {lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -260 0 1 {name=Mb1m l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -260 0 0 {name=Mb1o l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1260 -260 1380 -260 {lab=b1d}
N 1300 -260 1300 -320 {lab=b1d}
N 1300 -320 1220 -320 {lab=b1d}
C {lab_pin.sym} 1300 -320 0 1 {name=l89 lab=b1d}
T {0.478 V} 1240 -350 0 0 0.25 0.25 {layer=4}
N 1420 -330 1540 -330 {lab=b1}
N 1540 -330 1540 -300 {lab=b1}
C {lab_pin.sym} 1540 -330 0 1 {name=l90 lab=b1}
T {0.575 V} 1600 -340 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1540 -270 0 0 {name=Cc3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 1220 -260 1220 -200 {lab=vss}
N 1420 -260 1420 -200 {lab=vss}
N 1540 -240 1540 -200 {lab=vss}
N 1220 -200 1600 -200 {lab=vss}
C {lab_pin.sym} 1600 -200 0 1 {name=l91 lab=vss}
T {Tail Mb1t: 135 uA, a 54/68 copy of the load source.
Pair Mb1a, Mb1b: 67 uA each in weak inversion, because its noise reaches out through
the fold node. W/L = 100 for a source-gate voltage that keeps the output device
20 mV above saturation at ss and hot.
Mirror Mb1m, Mb1o: strongly inverted for a small gm, short enough to keep b1d
below the tail at ss and cold.
Cc3: about 1 pF, which sets the booster crossover near 70 MHz for 60 degrees
with the fold and mirror poles near 300 MHz.} 1100 -150 0 0 0.2 0.2 {layer=8}

T {Booster of the load cascode} 1860 -780 0 0 0.4 0.4 {}
T {Its input is shifted down by NMOS followers so that a PMOS pair can take it.
b2 reaches g4c only at the level above, like b1.} 1860 -750 0 0 0.2 0.2 {layer=8}
N 1920 -550 1920 -580 {lab=vdd}
C {lab_pin.sym} 1920 -580 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -520 2 1 {name=Mb2fa l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -520 0 0 {name=l101 lab=loadc}
C {lab_pin.sym} 1920 -520 0 1 {name=l102 lab=vss}
N 1920 -490 1920 -450 {lab=b2a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -420 0 0 {name=Mb2sa l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -420 0 0 {name=l103 lab=nbias}
N 1920 -420 1920 -360 {lab=vss}
C {lab_pin.sym} 1920 -360 0 1 {name=l104 lab=vss}
T {10.2 uA} 1840 -340 0 0 0.25 0.25 {layer=4}
N 1920 -470 2080 -470 {lab=b2a}
N 2080 -470 2080 -400 {lab=b2a}
N 2080 -400 2130 -400 {lab=b2a}
C {lab_pin.sym} 2000 -470 0 1 {name=l105 lab=b2a}
T {0.434 V} 1990 -510 0 0 0.25 0.25 {layer=4}
N 2270 -650 2270 -680 {lab=vdd}
C {lab_pin.sym} 2270 -680 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/rppd.sym} 2270 -620 0 0 {name=Rb2 w=1u l=13.3u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2270 -590 2270 -550 {lab=b2s}
C {lab_pin.sym} 2270 -570 0 0 {name=l107 lab=b2s}
T {1.131 V} 2150 -590 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -520 0 0 {name=Mb2t l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -520 0 0 {name=l108 lab=vload}
C {lab_pin.sym} 2270 -520 0 1 {name=l109 lab=vdd}
T {19.7 uA} 2350 -560 0 0 0.25 0.25 {layer=4}
N 2270 -490 2270 -460 {lab=b2t}
N 2170 -460 2370 -460 {lab=b2t}
C {lab_pin.sym} 2320 -460 0 1 {name=l110 lab=b2t}
T {0.925 V} 2300 -445 0 0 0.25 0.25 {layer=4}
N 2170 -460 2170 -430 {lab=b2t}
N 2370 -460 2370 -430 {lab=b2t}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -400 0 0 {name=Mb2a l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -400 0 1 {name=l111 lab=vdd}
T {9.9 uA} 2060 -370 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 -400 0 1 {name=Mb2b l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -400 0 0 {name=l112 lab=vdd}
T {9.8 uA} 2420 -370 0 0 0.25 0.25 {layer=4}
N 2620 -550 2620 -580 {lab=vdd}
C {lab_pin.sym} 2620 -580 0 1 {name=l113 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -520 2 0 {name=Mb2fb l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -520 0 1 {name=l114 lab=vloadc}
C {lab_pin.sym} 2620 -520 0 0 {name=l115 lab=vss}
N 2620 -490 2620 -450 {lab=b2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -420 0 1 {name=Mb2sb l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -420 0 1 {name=l116 lab=nbias}
N 2620 -420 2620 -360 {lab=vss}
C {lab_pin.sym} 2620 -360 0 0 {name=l117 lab=vss}
T {10.2 uA} 2640 -340 0 0 0.25 0.25 {layer=4}
N 2620 -470 2460 -470 {lab=b2b}
N 2460 -470 2460 -400 {lab=b2b}
N 2460 -400 2410 -400 {lab=b2b}
C {lab_pin.sym} 2540 -470 0 0 {name=l118 lab=b2b}
T {0.435 V} 2500 -510 0 0 0.25 0.25 {layer=4}
N 2170 -370 2170 -290 {lab=b2}
N 2370 -370 2370 -290 {lab=b2d}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 -260 0 1 {name=Mb2o l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -260 0 0 {name=Mb2m l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2210 -260 2330 -260 {lab=b2d}
N 2290 -260 2290 -320 {lab=b2d}
N 2290 -320 2370 -320 {lab=b2d}
C {lab_pin.sym} 2290 -320 0 0 {name=l119 lab=b2d}
T {0.385 V} 2230 -350 0 0 0.25 0.25 {layer=4}
N 2170 -330 2050 -330 {lab=b2}
N 2050 -330 2050 -300 {lab=b2}
C {lab_pin.sym} 2050 -330 0 0 {name=l120 lab=b2}
T {0.424 V} 1940 -320 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2050 -270 0 0 {name=Cc4 model=cap_cmim w=17.5u l=17.5u m=1 spiceprefix=X}
N 2170 -260 2170 -200 {lab=vss}
N 2370 -260 2370 -200 {lab=vss}
N 2050 -240 2050 -200 {lab=vss}
N 2050 -200 2440 -200 {lab=vss}
C {lab_pin.sym} 2440 -200 0 1 {name=l121 lab=vss}
T {Followers Mb2fa, Mb2fb: 10 uA each from copies of the op-amp bias device,
strongly inverted for a 0.6 V shift.
Tail Mb2t: 20 uA, an 8/68 copy of the load source.
Pair Mb2a, Mb2b and mirror Mb2m, Mb2o: output on the side of the sensed node,
small because their noise hardly reaches out.
Cc4: about 0.48 pF, for 65 degrees or more in the booster loop with the extracted wiring.} 1860 -150 0 0 0.2 0.2 {layer=8}

T {Start-up switch} 3200 -1400 0 0 0.5 0.5 {}
T {Holds gco at vco while out sits at the supply after power-up, so that Cc charges from the in side
instead of through Rg. It opens as the CSA comes into regulation and stays open during a pulse,
because out only falls then.
Msense: small, because its gate is the only load that the switch adds to out inside the CSA loop.
It beats Msenseload, a weak copy of the op-amp bias device, once out is about a threshold below vdd.
Mholdp, Mholdn: inverter, hold low at rest.
Mhold: off at rest with its gate at vss, so it adds only its junction leakage to gco.} 3200 -1360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -1100 0 0 {name=Msense l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -1100 0 0 {name=l130 lab=out}
C {lab_pin.sym} 3320 -1100 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3320 -1130 0 1 {name=l132 lab=vdd}
N 3320 -1070 3320 -990 {lab=sense}
N 3320 -1030 3440 -1030 {lab=sense}
N 3440 -1100 3440 -960 {lab=sense}
N 3440 -1100 3480 -1100 {lab=sense}
N 3440 -960 3480 -960 {lab=sense}
C {lab_pin.sym} 3380 -1030 0 1 {name=l133 lab=sense}
T {sense 1.144 V} 3340 -1060 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -960 0 0 {name=Msenseload l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -960 0 0 {name=l134 lab=nbias}
C {lab_pin.sym} 3320 -960 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3320 -930 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -1100 0 0 {name=Mholdp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -1100 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 3520 -1130 0 1 {name=l138 lab=vdd}
N 3520 -1070 3520 -990 {lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -960 0 0 {name=Mholdn l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -960 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3520 -930 0 1 {name=l140 lab=vss}
N 3520 -1030 3640 -1030 {lab=hold}
N 3640 -1030 3640 -960 {lab=hold}
N 3640 -960 3680 -960 {lab=hold}
C {lab_pin.sym} 3600 -1030 0 1 {name=l141 lab=hold}
T {hold 0.24 uV} 3540 -1060 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -960 0 0 {name=Mhold l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -990 0 1 {name=l142 lab=vco}
C {lab_pin.sym} 3720 -960 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3720 -930 0 1 {name=l144 lab=gco}
