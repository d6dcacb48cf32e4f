v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fast shaper} -800 -1300 0 0 0.6 0.6 {}
T {Levels at tt (1.2 V, 27 C) at the channel's operating point:
signoff sim signoff/bodrin.toml fast_pulse --corner tt --schematic} -800 -1240 0 0 0.25 0.25 {layer=4}
C {iopin.sym} -960 -1170 0 0 {name=p1 lab=a}
C {iopin.sym} -960 -1140 0 0 {name=p2 lab=df}
C {iopin.sym} -960 -1110 0 0 {name=p3 lab=ref}
C {iopin.sym} -960 -1080 0 0 {name=p4 lab=fout}
C {iopin.sym} -960 -1050 0 0 {name=p5 lab=vbp}
C {iopin.sym} -960 -1020 0 0 {name=p6 lab=vbpgate}
C {iopin.sym} -960 -990 0 0 {name=p7 lab=vdd}
C {iopin.sym} -960 -960 0 0 {name=p8 lab=vss}
T {Differentiator} -800 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -760 -880 0 0 {name=Cdf1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} -760 -910 0 0 {name=l1 lab=a}
C {lab_pin.sym} -760 -850 0 0 {name=l2 lab=df}
C {sg13g2_pr/cap_cmim.sym} -640 -880 0 0 {name=Cdf2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} -640 -910 0 0 {name=l3 lab=a}
C {lab_pin.sym} -640 -850 0 0 {name=l4 lab=df}
C {sg13g2_pr/cap_cmim.sym} -520 -880 0 0 {name=Cdf3 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} -520 -910 0 0 {name=l5 lab=a}
C {lab_pin.sym} -520 -850 0 0 {name=l6 lab=df}
C {sg13g2_pr/cap_cmim.sym} -400 -880 0 0 {name=Cdf4 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -910 0 0 {name=l7 lab=a}
C {lab_pin.sym} -400 -850 0 0 {name=l8 lab=df}
T {Cdf = 4 Cf, four units of the feedback capacitor, so that
the four copies of Mf cancel the CSA's pole as in the slow path} -800 -820 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} -200 -880 0 0 {name=Rdf w=1u l=79u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -910 0 0 {name=l9 lab=df}
C {lab_pin.sym} -200 -850 0 0 {name=l10 lab=fref}
T {About 20.6 kOhm, for a CR time constant near 10 ns
with the follower's output resistance and the load on df} -160 -900 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 -880 0 0 {name=Cwdf model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 -910 0 0 {name=l11 lab=df}
C {lab_pin.sym} 0 -850 0 0 {name=l12 lab=vss}
T {Wire from the capacitors
to the first pair} 40 -900 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 -880 0 0 {name=Rref w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -910 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 300 -850 0 0 {name=l14 lab=fref}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -880 0 0 {name=Cfref l=10u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -910 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 480 -880 0 0 {name=l16 lab=fref}
C {lab_pin.sym} 520 -850 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 520 -880 0 1 {name=l18 lab=vss}
T {fref follows vref through 200 kOhm and about 2.8 pF,
so that the charge that each pulse drives through Rdf
stays off vref. Stage 1 reads df against fref, so the
slow movement of fref is common mode.} 300 -800 0 0 0.2 0.2 {layer=8}
T {Constant-gm bias} -800 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -400 0 0 {name=Mba l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -430 0 0 {name=l19 lab=xa}
C {lab_pin.sym} -780 -400 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} -740 -370 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -740 -400 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -400 0 0 {name=Mbb1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l23 lab=xb}
C {lab_pin.sym} -620 -400 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} -580 -370 0 0 {name=l25 lab=sb}
C {lab_pin.sym} -580 -400 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -400 0 0 {name=Mbb2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -430 0 0 {name=l27 lab=xb}
C {lab_pin.sym} -480 -400 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} -440 -370 0 0 {name=l29 lab=sb}
C {lab_pin.sym} -440 -400 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -400 0 0 {name=Mbb3 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -430 0 0 {name=l31 lab=xb}
C {lab_pin.sym} -340 -400 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} -300 -370 0 0 {name=l33 lab=sb}
C {lab_pin.sym} -300 -400 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -400 0 0 {name=Mbb4 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -430 0 0 {name=l35 lab=xb}
C {lab_pin.sym} -200 -400 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} -160 -370 0 0 {name=l37 lab=sb}
C {lab_pin.sym} -160 -400 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} -600 -300 0 0 {name=Rs w=1u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -330 0 0 {name=l39 lab=sb}
C {lab_pin.sym} -600 -270 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -520 0 0 {name=Mpa l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -740 -490 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} -780 -520 0 0 {name=l42 lab=vbpgate}
C {lab_pin.sym} -740 -550 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -740 -520 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -520 0 0 {name=Mpb l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -490 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} -620 -520 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} -580 -550 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -580 -520 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Cbn l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 20 -370 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l52 lab=vss}
T {Beta multiplier, K = 4. In weak inversion gm = ln(K)/Rs, so gm R of every stage
follows the ratio of two rppd resistors. Mca and Mcbb hold the drains of Mba
and Mbb at one level, because with Mbb 0.3 to 0.6 V higher the drain-induced
shift set the current. Mba is 20/1 um so that vbn leaves Mca some room at ff
and hot (0.16 V there, where Mca still leaves saturation).} -800 -220 0 0 0.2 0.2 {layer=8}
T {vbpgate is joined to vbp in the channel.
The port lets the loop testbench break the bias loop there.} -800 -140 0 0 0.2 0.2 {layer=8}
T {Start-up} 200 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -520 0 0 {name=Mk1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -490 0 0 {name=l53 lab=kick}
C {lab_pin.sym} 220 -520 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 260 -550 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 260 -520 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -400 0 0 {name=Mk2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -430 0 0 {name=l57 lab=kick}
C {lab_pin.sym} 220 -400 0 0 {name=l58 lab=vc}
C {lab_pin.sym} 260 -370 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 260 -400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -460 0 0 {name=Mst l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -490 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 400 -460 0 0 {name=l62 lab=kick}
C {lab_pin.sym} 440 -430 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 440 -460 0 1 {name=l64 lab=vss}
T {Mk1 pulls kick up while vc is low, and Mst then draws
current from vbp. Once current flows, Mpd lifts vc, Mk2
holds kick low and Mst is off. Mk1 costs about 0.5 uA.
Mk2 senses vc, because behind Mca the gate vbn can
rest high with no current.} 200 -300 0 0 0.2 0.2 {layer=8}
T {Stage 1} -800 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 160 0 0 {name=M1a l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 130 0 0 {name=l65 lab=o1p}
C {lab_pin.sym} -780 160 0 0 {name=l66 lab=df}
C {lab_pin.sym} -740 190 0 0 {name=l67 lab=t1}
C {lab_pin.sym} -740 160 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 160 0 0 {name=M1b l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 130 0 0 {name=l69 lab=o1n}
C {lab_pin.sym} -620 160 0 0 {name=l70 lab=fref}
C {lab_pin.sym} -580 190 0 0 {name=l71 lab=t1}
C {lab_pin.sym} -580 160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 300 0 0 {name=Mt1a l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 270 0 0 {name=l73 lab=y1a}
C {lab_pin.sym} -780 300 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} -740 330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} -740 300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=Mt1b l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l77 lab=y1b}
C {lab_pin.sym} -620 300 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} -580 330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} -580 300 0 1 {name=l80 lab=vss}
T {Pairs 40/1 um, the density of Mba, in weak inversion. Each tail
unit is a copy of Mba under a cascode like Mca, so it carries Mba's
current at Mba's drain voltage. Loads 22 kOhm, C1 with the next
pair's gates for 10 ns. Rc1 lowers o1 for room in stage 2 at ff.} -800 380 0 0 0.2 0.2 {layer=8}
T {df 0.820 V, fref 0.820 V, vref 0.823 V
c1 1.155 V, o1p 1.000 V, o1n 1.000 V, t1 0.567 V, y1a 0.167 V
vbn 0.230 V, vbp 0.681 V, sb 46.2 mV, Mba 6.96 uA} -800 500 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} -760 20 0 0 {name=R1p w=1u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -760 -10 0 0 {name=l81 lab=c1}
C {lab_pin.sym} -760 50 0 0 {name=l82 lab=o1p}
C {sg13g2_pr/rppd.sym} -600 20 0 0 {name=R1n w=1u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -10 0 0 {name=l83 lab=c1}
C {lab_pin.sym} -600 50 0 0 {name=l84 lab=o1n}
C {sg13g2_pr/cap_cmim.sym} -680 -60 0 0 {name=C1 model=cap_cmim w=9.2u l=9.2u m=1 spiceprefix=X}
C {lab_pin.sym} -680 -90 0 0 {name=l85 lab=o1p}
C {lab_pin.sym} -680 -30 0 0 {name=l86 lab=o1n}
T {Stage 2} -300 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 160 0 0 {name=M2a l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 130 0 0 {name=l87 lab=o2n}
C {lab_pin.sym} -280 160 0 0 {name=l88 lab=o1p}
C {lab_pin.sym} -240 190 0 0 {name=l89 lab=t2}
C {lab_pin.sym} -240 160 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 160 0 0 {name=M2b l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 130 0 0 {name=l91 lab=o2p}
C {lab_pin.sym} -120 160 0 0 {name=l92 lab=o1n}
C {lab_pin.sym} -80 190 0 0 {name=l93 lab=t2}
C {lab_pin.sym} -80 160 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 300 0 0 {name=Mt2a l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 270 0 0 {name=l95 lab=y2a}
C {lab_pin.sym} -280 300 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} -240 330 0 0 {name=l97 lab=vss}
C {lab_pin.sym} -240 300 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=Mt2b l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l99 lab=y2b}
C {lab_pin.sym} -120 300 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} -80 330 0 0 {name=l101 lab=vss}
C {lab_pin.sym} -80 300 0 1 {name=l102 lab=vss}
T {Pairs 20/1 um. Rc2 drops the common mode so
that the pair of stage 3 stays saturated under
its PMOS mirror (40/0.5 um) at ss and cold.} -300 380 0 0 0.2 0.2 {layer=8}
T {c2 1.089 V, o2p 0.934 V
o2n 0.933 V, t2 0.698 V} -300 500 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} -180 -100 0 0 {name=Rc2 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -130 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} -180 -70 0 0 {name=l104 lab=c2}
C {sg13g2_pr/rppd.sym} -260 20 0 0 {name=R2n w=1u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -260 -10 0 0 {name=l105 lab=c2}
C {lab_pin.sym} -260 50 0 0 {name=l106 lab=o2n}
C {sg13g2_pr/rppd.sym} -100 20 0 0 {name=R2p w=1u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -10 0 0 {name=l107 lab=c2}
C {lab_pin.sym} -100 50 0 0 {name=l108 lab=o2p}
C {sg13g2_pr/cap_cmim.sym} -180 60 0 0 {name=C2 model=cap_cmim w=9.2u l=9.2u m=1 spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l109 lab=o2p}
C {lab_pin.sym} -180 90 0 0 {name=l110 lab=o2n}
T {Stage 3} 200 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=M3a l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 130 0 0 {name=l111 lab=pm}
C {lab_pin.sym} 220 160 0 0 {name=l112 lab=o2p}
C {lab_pin.sym} 260 190 0 0 {name=l113 lab=t3}
C {lab_pin.sym} 260 160 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M3b l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l115 lab=pd}
C {lab_pin.sym} 380 160 0 0 {name=l116 lab=o2n}
C {lab_pin.sym} 420 190 0 0 {name=l117 lab=t3}
C {lab_pin.sym} 420 160 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=Mt3a l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l119 lab=y3a}
C {lab_pin.sym} 220 300 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 260 330 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mt3b l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l123 lab=y3b}
C {lab_pin.sym} 380 300 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 20 0 0 {name=Mp3a l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 50 0 0 {name=l127 lab=pm}
C {lab_pin.sym} 220 20 0 0 {name=l128 lab=pm}
C {lab_pin.sym} 260 -10 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 260 20 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 20 0 0 {name=Mp3b l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 0 {name=l131 lab=pd}
C {lab_pin.sym} 380 20 0 0 {name=l132 lab=pd}
C {lab_pin.sym} 420 -10 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 420 20 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=Mp3o1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l135 lab=fout}
C {lab_pin.sym} 540 20 0 0 {name=l136 lab=pm}
C {lab_pin.sym} 580 -10 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 580 20 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 20 0 0 {name=Mp3o2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 50 0 0 {name=l139 lab=fout}
C {lab_pin.sym} 700 20 0 0 {name=l140 lab=pm}
C {lab_pin.sym} 740 -10 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 740 20 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=Mfix l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 270 0 0 {name=l143 lab=fout}
C {lab_pin.sym} 540 300 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 580 330 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l146 lab=vss}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=R3 w=0.5u l=66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 130 0 0 {name=l147 lab=fout}
C {lab_pin.sym} 720 190 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 160 0 0 {name=C3 model=cap_cmim w=8.3u l=8.3u m=1 spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l149 lab=fout}
C {lab_pin.sym} 860 190 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 160 0 0 {name=Cwout model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 130 0 0 {name=l151 lab=fout}
C {lab_pin.sym} 1000 190 0 0 {name=l152 lab=vss}
T {Mirror 1:2 into R3 (34 kOhm), with Mfix taking one bias unit back, so
that fout rests near Ia R3 (about vbl) while the gain is gm R3.
C3, with the wire and the discriminator's input, makes the third 10 ns pole.} 200 380 0 0 0.2 0.2 {layer=8}
T {pm 0.836 V, pd 0.837 V, t3 0.636 V
fout 0.253 V (vbl 0.250 V)} 200 500 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -700 0 0 {name=Mca l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -730 0 0 {name=l201 lab=vbn}
C {lab_pin.sym} -780 -700 0 0 {name=l202 lab=vc}
C {lab_pin.sym} -740 -670 0 0 {name=l203 lab=xa}
C {lab_pin.sym} -740 -700 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -700 0 0 {name=Mcbb l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -730 0 0 {name=l205 lab=vbp}
C {lab_pin.sym} -620 -700 0 0 {name=l206 lab=vc}
C {lab_pin.sym} -580 -670 0 0 {name=l207 lab=xb}
C {lab_pin.sym} -580 -700 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -700 0 0 {name=Mpd l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -670 0 0 {name=l209 lab=vc}
C {lab_pin.sym} -460 -700 0 0 {name=l210 lab=vbp}
C {lab_pin.sym} -420 -730 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} -420 -700 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -700 0 0 {name=Mcb l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 -730 0 0 {name=l213 lab=vc}
C {lab_pin.sym} -300 -700 0 0 {name=l214 lab=vc}
C {lab_pin.sym} -260 -670 0 0 {name=l215 lab=rv}
C {lab_pin.sym} -260 -700 0 1 {name=l216 lab=vss}
C {sg13g2_pr/rppd.sym} -120 -700 0 0 {name=Rv w=1u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -730 0 0 {name=l217 lab=rv}
C {lab_pin.sym} -120 -670 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 230 0 0 {name=Mc1a l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 200 0 0 {name=l219 lab=t1}
C {lab_pin.sym} -780 230 0 0 {name=l220 lab=vc}
C {lab_pin.sym} -740 260 0 0 {name=l221 lab=y1a}
C {lab_pin.sym} -740 230 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 230 0 0 {name=Mc1b l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 200 0 0 {name=l223 lab=t1}
C {lab_pin.sym} -620 230 0 0 {name=l224 lab=vc}
C {lab_pin.sym} -580 260 0 0 {name=l225 lab=y1b}
C {lab_pin.sym} -580 230 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 230 0 0 {name=Mc2a l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 200 0 0 {name=l227 lab=t2}
C {lab_pin.sym} -280 230 0 0 {name=l228 lab=vc}
C {lab_pin.sym} -240 260 0 0 {name=l229 lab=y2a}
C {lab_pin.sym} -240 230 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 230 0 0 {name=Mc2b l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 200 0 0 {name=l231 lab=t2}
C {lab_pin.sym} -120 230 0 0 {name=l232 lab=vc}
C {lab_pin.sym} -80 260 0 0 {name=l233 lab=y2b}
C {lab_pin.sym} -80 230 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 230 0 0 {name=Mc3a l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 200 0 0 {name=l235 lab=t3}
C {lab_pin.sym} 220 230 0 0 {name=l236 lab=vc}
C {lab_pin.sym} 260 260 0 0 {name=l237 lab=y3a}
C {lab_pin.sym} 260 230 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 230 0 0 {name=Mc3b l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 200 0 0 {name=l239 lab=t3}
C {lab_pin.sym} 380 230 0 0 {name=l240 lab=vc}
C {lab_pin.sym} 420 260 0 0 {name=l241 lab=y3b}
C {lab_pin.sym} 420 230 0 1 {name=l242 lab=vss}
C {sg13g2_pr/rppd.sym} -680 -160 0 0 {name=Rc1 w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -680 -190 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} -680 -130 0 0 {name=l244 lab=c1}
T {Cascode bias} -800 -775 0 0 0.4 0.4 {}
T {vc sits one cascode Vgs above I Rv, which puts the drains
of Mba, Mbb and every tail unit near 0.15 to 0.17 V.} 0 -740 0 0 0.2 0.2 {layer=8}
T {vc 0.394 V, rv 0.161 V, xa 0.151 V, xb 0.172 V} 0 -680 0 0 0.25 0.25 {layer=4}
