v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref buffer} -860 -1060 0 0 0.6 0.6 {}
T {Operating point at tt in integrator2, from
signoff sim signoff/bodrin.toml shaper_dc --corner tt --schematic
(figures refbuf_*)} -860 -1000 0 0 0.25 0.25 {}
T {Tail sink} -460 -320 0 0 0.4 0.4 {}
T {Six copies of the 10 uA nbias diode give 60 uA.} -460 -110 0 0 0.25 0.25 {}
T {Input pair} -160 -460 0 0 0.4 0.4 {}
T {W/L 160 in weak inversion, because this noise
reaches out times G2. The offset cancels.} 300 -475 0 0 0.25 0.25 {}
T {Mirror load} 20 -780 0 0 0.4 0.4 {}
T {Short L for a small gate capacitance on the mirror node} 20 -740 0 0 0.25 0.25 {}
T {Mirror gate shift} -440 -820 0 0 0.4 0.4 {}
T {0.23 of (vdd - gate), for vref at vdd - 0.25 V (ff, 85 C)} -700 -480 0 0 0.25 0.25 {}
T {Driver gate shift} 420 -900 0 0 0.4 0.4 {}
T {0.075, because the weakly inverted driver sits about
70 mV below the mirror's Vsg. The 5.4 pF capacitor keeps
the divider from cutting the driver's gain at the crossover.} 720 -900 0 0 0.25 0.25 {}
T {Output driver} 1100 -720 0 0 0.4 0.4 {}
T {The reference input of integrator2 draws about 8 uA more
during a 15 fC pulse, and refbuf must move less than 1 mV,
so the follower is sized for about 100 ohm up to 5 MHz.} 1100 -680 0 0 0.25 0.25 {}
T {Output sink} 980 -320 0 0 0.4 0.4 {}
T {80 uA from eight copies of the nbias diode} 980 -110 0 0 0.25 0.25 {}
T {Compensation} 660 -545 0 0 0.4 0.4 {}
T {About 1.4 kOhm and 2.2 pF, because 2.1 kOhm with
wcs rppd at ff and cold left 45 degrees.} 1100 -560 0 0 0.25 0.25 {}
T {63.6 uA
0.559 V} 230 -330 0 0 0.25 0.25 {}
T {36.0 uA
0.875 V} 30 -490 0 0 0.25 0.25 {}
T {36.4 uA
0.829 V} 230 -560 0 0 0.25 0.25 {}
T {0.711 V} 70 -590 0 0 0.25 0.25 {}
T {0.823 V} 290 -390 0 0 0.25 0.25 {}
T {0.821 V} -100 -390 0 0 0.25 0.25 {}
T {0.771 V} 710 -680 0 0 0.25 0.25 {}
T {95.5 uA
0.821 V} 1030 -430 0 0 0.25 0.25 {}
N 60 -600 180 -600 {lab=gate}
N 20 -600 20 -630 {lab=vdd}
N 220 -600 220 -630 {lab=vdd}
N 20 -630 20 -660 {lab=vdd}
N 220 -630 220 -660 {lab=vdd}
N 20 -660 220 -660 {lab=vdd}
N 20 -570 20 -430 {lab=mirror}
N 220 -570 220 -430 {lab=first}
N 20 -400 220 -400 {lab=vss}
N 20 -370 20 -340 {lab=tail}
N 220 -370 220 -340 {lab=tail}
N 20 -340 220 -340 {lab=tail}
N 140 -340 140 -260 {lab=tail}
N -420 -230 -420 -260 {lab=tail}
N -280 -230 -280 -260 {lab=tail}
N -140 -230 -140 -260 {lab=tail}
N 0 -230 0 -260 {lab=tail}
N 140 -230 140 -260 {lab=tail}
N 280 -230 280 -260 {lab=tail}
N -420 -260 -280 -260 {lab=tail}
N -280 -260 -140 -260 {lab=tail}
N -140 -260 0 -260 {lab=tail}
N 0 -260 140 -260 {lab=tail}
N 140 -260 280 -260 {lab=tail}
N -420 -200 -420 -170 {lab=vss}
N -280 -200 -280 -170 {lab=vss}
N -140 -200 -140 -170 {lab=vss}
N 0 -200 0 -170 {lab=vss}
N 140 -200 140 -170 {lab=vss}
N 280 -200 280 -170 {lab=vss}
N -420 -170 -420 -140 {lab=vss}
N -280 -170 -280 -140 {lab=vss}
N -140 -170 -140 -140 {lab=vss}
N 0 -170 0 -140 {lab=vss}
N 140 -170 140 -140 {lab=vss}
N 280 -170 280 -140 {lab=vss}
N -420 -140 -280 -140 {lab=vss}
N -280 -140 -140 -140 {lab=vss}
N -140 -140 0 -140 {lab=vss}
N 0 -140 140 -140 {lab=vss}
N 140 -140 280 -140 {lab=vss}
N -300 -610 -300 -570 {lab=gate}
N -300 -670 -160 -670 {lab=mirror}
N -160 -610 -160 -590 {lab=gate}
N -300 -590 -160 -590 {lab=gate}
N 460 -730 460 -690 {lab=drivegate}
N 460 -790 620 -790 {lab=first}
N 620 -730 620 -710 {lab=drivegate}
N 460 -710 700 -710 {lab=drivegate}
N 700 -710 700 -600 {lab=drivegate}
N 700 -600 980 -600 {lab=drivegate}
N 1020 -600 1020 -630 {lab=vdd}
N 1020 -630 1020 -690 {lab=vdd}
N 1020 -570 1020 -260 {lab=out}
N 220 -500 420 -500 {lab=first}
N 480 -500 570 -500 {lab=zero}
N 630 -500 1020 -500 {lab=out}
N 1020 -230 1020 -260 {lab=out}
N 1160 -230 1160 -260 {lab=out}
N 1300 -230 1300 -260 {lab=out}
N 1440 -230 1440 -260 {lab=out}
N 1580 -230 1580 -260 {lab=out}
N 1720 -230 1720 -260 {lab=out}
N 1860 -230 1860 -260 {lab=out}
N 2000 -230 2000 -260 {lab=out}
N 1020 -260 1160 -260 {lab=out}
N 1160 -260 1300 -260 {lab=out}
N 1300 -260 1440 -260 {lab=out}
N 1440 -260 1580 -260 {lab=out}
N 1580 -260 1720 -260 {lab=out}
N 1720 -260 1860 -260 {lab=out}
N 1860 -260 2000 -260 {lab=out}
N 1020 -200 1020 -170 {lab=vss}
N 1160 -200 1160 -170 {lab=vss}
N 1300 -200 1300 -170 {lab=vss}
N 1440 -200 1440 -170 {lab=vss}
N 1580 -200 1580 -170 {lab=vss}
N 1720 -200 1720 -170 {lab=vss}
N 1860 -200 1860 -170 {lab=vss}
N 2000 -200 2000 -170 {lab=vss}
N 1020 -170 1020 -140 {lab=vss}
N 1160 -170 1160 -140 {lab=vss}
N 1300 -170 1300 -140 {lab=vss}
N 1440 -170 1440 -140 {lab=vss}
N 1580 -170 1580 -140 {lab=vss}
N 1720 -170 1720 -140 {lab=vss}
N 1860 -170 1860 -140 {lab=vss}
N 2000 -170 2000 -140 {lab=vss}
N 1020 -140 1160 -140 {lab=vss}
N 1160 -140 1300 -140 {lab=vss}
N 1300 -140 1440 -140 {lab=vss}
N 1440 -140 1580 -140 {lab=vss}
N 1580 -140 1720 -140 {lab=vss}
N 1720 -140 1860 -140 {lab=vss}
N 1860 -140 2000 -140 {lab=vss}
C {ipin.sym} -820 -920 0 0 {name=p1 lab=inp}
C {ipin.sym} -820 -890 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -860 0 0 {name=p3 lab=out}
C {ipin.sym} -820 -830 0 0 {name=p4 lab=nbias}
C {iopin.sym} -800 -800 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -770 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -200 0 0 {name=tail1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=tail2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=tail3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=tail4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -200 0 0 {name=tail5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=tail6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=inn l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -400 0 1 {name=inp l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -600 0 1 {name=load1 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=load2 l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 -640 0 0 {name=shift1 w=0.5u l=76.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 -540 0 0 {name=bottom1 w=0.5u l=332u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -160 -640 0 0 {name=bypass1 model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 -760 0 0 {name=shift2 w=0.5u l=24.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 -660 0 0 {name=bottom2 w=0.5u l=332u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 620 -760 0 0 {name=bypass2 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=drive l=0.75u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=sink1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -200 0 0 {name=sink2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=sink3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -200 0 0 {name=sink4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -200 0 0 {name=sink5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=sink6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -200 0 0 {name=sink7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -200 0 0 {name=sink8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 450 -500 3 0 {name=zero w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 -500 3 0 {name=miller model=cap_cmim w=38u l=38u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -600 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 120 -660 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -500 0 0 {name=l3 lab=mirror}
C {lab_pin.sym} 220 -460 0 1 {name=l4 lab=first}
C {lab_pin.sym} 120 -400 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 260 -400 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 80 -340 0 0 {name=l8 lab=tail}
C {lab_pin.sym} -460 -200 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -320 -200 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} -180 -200 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} -40 -200 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 100 -200 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 240 -200 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 280 -140 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -300 -670 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} -300 -510 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -160 -590 0 1 {name=l22 lab=gate}
C {lab_pin.sym} 460 -790 0 0 {name=l23 lab=first}
C {lab_pin.sym} 460 -630 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 700 -650 0 1 {name=l25 lab=drivegate}
C {lab_pin.sym} 1020 -690 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 525 -500 0 0 {name=l27 lab=zero}
C {lab_pin.sym} 1020 -380 0 1 {name=l28 lab=out}
C {lab_pin.sym} 980 -200 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1120 -200 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1260 -200 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 1400 -200 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 1540 -200 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 1680 -200 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 1820 -200 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 1960 -200 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 2000 -140 0 1 {name=l41 lab=vss}
