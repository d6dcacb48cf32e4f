v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vbl buffer} -860 -1060 0 0 0.6 0.6 {}
T {Operating point at tt in integrator2, from
signoff sim signoff/bodrin.toml shaper_dc --corner tt --schematic
(figures blbuf_*)} -860 -1000 0 0 0.25 0.25 {}
T {Tail sink} -200 -320 0 0 0.4 0.4 {}
T {Three copies of the 10 uA nbias diode give 30 uA.} -200 -110 0 0 0.25 0.25 {}
T {Input pair} -160 -460 0 0 0.4 0.4 {}
T {80 um2 each, because this offset
reaches the baseline once} 300 -475 0 0 0.25 0.25 {}
T {Mirror load} 20 -780 0 0 0.4 0.4 {}
T {Mirror gate shift} -440 -820 0 0 0.4 0.4 {}
T {0.23 of (vdd - gate), for the level-shifted
inputs at vdd - 0.31 V (ss, 85 C)} -700 -480 0 0 0.25 0.25 {}
T {Driver gate shift} 420 -900 0 0 0.4 0.4 {}
T {0.075 only, because the weakly inverted driver
sits about 80 mV below the mirror's Vsg} 720 -900 0 0 0.25 0.25 {}
T {Output driver} 1100 -720 0 0 0.4 0.4 {}
T {Output sink} 1100 -280 0 0 0.4 0.4 {}
T {A 6 kOhm resistor rather than copies of the nbias diode, because
at vbl an nbias copy keeps only 21 mV above saturation at ss and
85 C. It takes 40 uA, well above the 11 uA that the divider of
integrator2 returns into blbuf.} 1100 -240 0 0 0.25 0.25 {}
T {Compensation} 660 -545 0 0 0.4 0.4 {}
T {About 4.9 kOhm and 1.6 pF for 80 degrees
or more with the level shifter in the loop} 1100 -560 0 0 0.25 0.25 {}
T {31.8 uA
0.563 V} 230 -330 0 0 0.25 0.25 {}
T {20.3 uA
0.880 V} 30 -490 0 0 0.25 0.25 {}
T {20.4 uA
0.848 V} 230 -560 0 0 0.25 0.25 {}
T {0.715 V} 70 -590 0 0 0.25 0.25 {}
T {0.826 V} 290 -390 0 0 0.25 0.25 {}
T {0.825 V} -100 -390 0 0 0.25 0.25 {}
T {0.788 V} 710 -680 0 0 0.25 0.25 {}
T {37.2 uA
0.249 V} 1030 -430 0 0 0.25 0.25 {}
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
N -140 -230 -140 -260 {lab=tail}
N 0 -230 0 -260 {lab=tail}
N 140 -230 140 -260 {lab=tail}
N -140 -260 0 -260 {lab=tail}
N 0 -260 140 -260 {lab=tail}
N -140 -200 -140 -170 {lab=vss}
N 0 -200 0 -170 {lab=vss}
N 140 -200 140 -170 {lab=vss}
N -140 -170 -140 -140 {lab=vss}
N 0 -170 0 -140 {lab=vss}
N 140 -170 140 -140 {lab=vss}
N -140 -140 0 -140 {lab=vss}
N 0 -140 140 -140 {lab=vss}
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
N 1020 -570 1020 -230 {lab=out}
N 220 -500 420 -500 {lab=first}
N 480 -500 570 -500 {lab=zero}
N 630 -500 1020 -500 {lab=out}
C {ipin.sym} -820 -920 0 0 {name=p1 lab=inp}
C {ipin.sym} -820 -890 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -860 0 0 {name=p3 lab=out}
C {ipin.sym} -820 -830 0 0 {name=p4 lab=nbias}
C {iopin.sym} -800 -800 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -770 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=tail1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=tail2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -200 0 0 {name=tail3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=inn l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -400 0 1 {name=inp l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -600 0 1 {name=load1 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=load2 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 -640 0 0 {name=shift1 w=0.5u l=76.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -300 -540 0 0 {name=bottom1 w=0.5u l=332u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -160 -640 0 0 {name=bypass1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 -760 0 0 {name=shift2 w=0.5u l=24.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 -660 0 0 {name=bottom2 w=0.5u l=332u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 620 -760 0 0 {name=bypass2 model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=drive l=0.75u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 -200 0 0 {name=sink w=1u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 450 -500 3 0 {name=zero w=1u l=18.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 -500 3 0 {name=miller model=cap_cmim w=33u l=33u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -600 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 120 -660 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -500 0 0 {name=l3 lab=mirror}
C {lab_pin.sym} 220 -460 0 1 {name=l4 lab=first}
C {lab_pin.sym} 120 -400 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 260 -400 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 80 -340 0 0 {name=l8 lab=tail}
C {lab_pin.sym} -180 -200 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -40 -200 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 100 -200 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 140 -140 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -300 -670 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} -300 -510 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -160 -590 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 460 -790 0 0 {name=l16 lab=first}
C {lab_pin.sym} 460 -630 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 700 -650 0 1 {name=l18 lab=drivegate}
C {lab_pin.sym} 1020 -690 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 525 -500 0 0 {name=l20 lab=zero}
C {lab_pin.sym} 1020 -380 0 1 {name=l21 lab=out}
C {lab_pin.sym} 1020 -170 0 1 {name=l22 lab=vss}
