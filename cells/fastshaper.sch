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
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -400 0 0 {name=Mba l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -430 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} -780 -400 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} -740 -370 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -740 -400 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -400 0 0 {name=Mbb1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} -620 -400 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} -580 -370 0 0 {name=l25 lab=sb}
C {lab_pin.sym} -580 -400 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -400 0 0 {name=Mbb2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -430 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} -480 -400 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} -440 -370 0 0 {name=l29 lab=sb}
C {lab_pin.sym} -440 -400 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -400 0 0 {name=Mbb3 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -430 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} -340 -400 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} -300 -370 0 0 {name=l33 lab=sb}
C {lab_pin.sym} -300 -400 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -400 0 0 {name=Mbb4 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -430 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} -200 -400 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} -160 -370 0 0 {name=l37 lab=sb}
C {lab_pin.sym} -160 -400 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} -600 -300 0 0 {name=Rs w=1u l=34u model=rppd body=vss spiceprefix=X b=0 m=1}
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
follows the ratio of two rppd resistors. L = 1 um, because at 0.5 um the
drain-induced shift made the current follow Vds and not temperature.} -800 -220 0 0 0.2 0.2 {layer=8}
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
C {lab_pin.sym} 220 -400 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 260 -370 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 260 -400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -460 0 0 {name=Mst l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -490 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 400 -460 0 0 {name=l62 lab=kick}
C {lab_pin.sym} 440 -430 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 440 -460 0 1 {name=l64 lab=vss}
T {Mk1 pulls kick up while vbn is low, and Mst then draws
current from vbp. Once vbn rises, Mk2 holds kick low
and Mst is off. Mk1 costs about 0.5 uA.} 200 -300 0 0 0.2 0.2 {layer=8}
T {Stage 1} -800 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 160 0 0 {name=M1a l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 130 0 0 {name=l65 lab=o1p}
C {lab_pin.sym} -780 160 0 0 {name=l66 lab=df}
C {lab_pin.sym} -740 190 0 0 {name=l67 lab=t1}
C {lab_pin.sym} -740 160 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 160 0 0 {name=M1b l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 130 0 0 {name=l69 lab=o1n}
C {lab_pin.sym} -620 160 0 0 {name=l70 lab=fref}
C {lab_pin.sym} -580 190 0 0 {name=l71 lab=t1}
C {lab_pin.sym} -580 160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 300 0 0 {name=Mt1a l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 270 0 0 {name=l73 lab=t1}
C {lab_pin.sym} -780 300 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} -740 330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} -740 300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=Mt1b l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l77 lab=t1}
C {lab_pin.sym} -620 300 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} -580 330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} -580 300 0 1 {name=l80 lab=vss}
T {Pairs W/L 40 in weak inversion at about 9 uA a side.
Tails are two bias units. Loads 18 kOhm with
about 0.23 pF across the outputs for 10 ns.} -800 380 0 0 0.2 0.2 {layer=8}
T {df 0.831 V, fref 0.830 V, vref 0.823 V
o1p 1.044 V, o1n 1.047 V, t1 0.528 V
vbn 0.197 V, vbp 0.690 V, sb 55.3 mV (6.2 uA)} -800 500 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} -760 20 0 0 {name=R1p w=1u l=69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -760 -10 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -760 50 0 0 {name=l82 lab=o1p}
C {sg13g2_pr/rppd.sym} -600 20 0 0 {name=R1n w=1u l=69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -10 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} -600 50 0 0 {name=l84 lab=o1n}
C {sg13g2_pr/cap_cmim.sym} -680 -60 0 0 {name=C1 model=cap_cmim w=12.3u l=12.3u m=1 spiceprefix=X}
C {lab_pin.sym} -680 -90 0 0 {name=l85 lab=o1p}
C {lab_pin.sym} -680 -30 0 0 {name=l86 lab=o1n}
T {Stage 2} -300 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 160 0 0 {name=M2a l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 130 0 0 {name=l87 lab=o2n}
C {lab_pin.sym} -280 160 0 0 {name=l88 lab=o1p}
C {lab_pin.sym} -240 190 0 0 {name=l89 lab=t2}
C {lab_pin.sym} -240 160 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 160 0 0 {name=M2b l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 130 0 0 {name=l91 lab=o2p}
C {lab_pin.sym} -120 160 0 0 {name=l92 lab=o1n}
C {lab_pin.sym} -80 190 0 0 {name=l93 lab=t2}
C {lab_pin.sym} -80 160 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 300 0 0 {name=Mt2a l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 270 0 0 {name=l95 lab=t2}
C {lab_pin.sym} -280 300 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} -240 330 0 0 {name=l97 lab=vss}
C {lab_pin.sym} -240 300 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=Mt2b l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l99 lab=t2}
C {lab_pin.sym} -120 300 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} -80 330 0 0 {name=l101 lab=vss}
C {lab_pin.sym} -80 300 0 1 {name=l102 lab=vss}
T {Rc2 drops the common mode by about 80 mV,
so that the pair of stage 3 stays saturated
under its PMOS mirror at ss.} -300 380 0 0 0.2 0.2 {layer=8}
T {c2 1.113 V, o2p 0.935 V
o2n 0.945 V, t2 0.706 V} -300 500 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} -180 -100 0 0 {name=Rc2 w=1u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -130 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} -180 -70 0 0 {name=l104 lab=c2}
C {sg13g2_pr/rppd.sym} -260 20 0 0 {name=R2n w=1u l=69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -260 -10 0 0 {name=l105 lab=c2}
C {lab_pin.sym} -260 50 0 0 {name=l106 lab=o2n}
C {sg13g2_pr/rppd.sym} -100 20 0 0 {name=R2p w=1u l=69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -10 0 0 {name=l107 lab=c2}
C {lab_pin.sym} -100 50 0 0 {name=l108 lab=o2p}
C {sg13g2_pr/cap_cmim.sym} -180 60 0 0 {name=C2 model=cap_cmim w=12.3u l=12.3u m=1 spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l109 lab=o2p}
C {lab_pin.sym} -180 90 0 0 {name=l110 lab=o2n}
T {Stage 3} 200 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=M3a l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 130 0 0 {name=l111 lab=pm}
C {lab_pin.sym} 220 160 0 0 {name=l112 lab=o2p}
C {lab_pin.sym} 260 190 0 0 {name=l113 lab=t3}
C {lab_pin.sym} 260 160 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M3b l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l115 lab=pd}
C {lab_pin.sym} 380 160 0 0 {name=l116 lab=o2n}
C {lab_pin.sym} 420 190 0 0 {name=l117 lab=t3}
C {lab_pin.sym} 420 160 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=Mt3a l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l119 lab=t3}
C {lab_pin.sym} 220 300 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 260 330 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mt3b l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l123 lab=t3}
C {lab_pin.sym} 380 300 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 20 0 0 {name=Mp3a l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 50 0 0 {name=l127 lab=pm}
C {lab_pin.sym} 220 20 0 0 {name=l128 lab=pm}
C {lab_pin.sym} 260 -10 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 260 20 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 20 0 0 {name=Mp3b l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 0 {name=l131 lab=pd}
C {lab_pin.sym} 380 20 0 0 {name=l132 lab=pd}
C {lab_pin.sym} 420 -10 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 420 20 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 20 0 0 {name=Mp3o1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l135 lab=fout}
C {lab_pin.sym} 540 20 0 0 {name=l136 lab=pm}
C {lab_pin.sym} 580 -10 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 580 20 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 20 0 0 {name=Mp3o2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 50 0 0 {name=l139 lab=fout}
C {lab_pin.sym} 700 20 0 0 {name=l140 lab=pm}
C {lab_pin.sym} 740 -10 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 740 20 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=Mfix l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 270 0 0 {name=l143 lab=fout}
C {lab_pin.sym} 540 300 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 580 330 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l146 lab=vss}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=R3 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 130 0 0 {name=l147 lab=fout}
C {lab_pin.sym} 720 190 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 160 0 0 {name=C3 model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
C {lab_pin.sym} 860 130 0 0 {name=l149 lab=fout}
C {lab_pin.sym} 860 190 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 160 0 0 {name=Cwout model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 130 0 0 {name=l151 lab=fout}
C {lab_pin.sym} 1000 190 0 0 {name=l152 lab=vss}
T {Mirror 1:2 into R3 (25 kOhm), with Mfix taking one bias unit back, so
that fout rests near Ia R3 (about vbl) while the gain is gm R3.
C3, with the wire and the discriminator's input, makes the third 10 ns pole.} 200 380 0 0 0.2 0.2 {layer=8}
T {pm 0.799 V, pd 0.786 V, t3 0.609 V
fout 0.254 V (vbl 0.250 V)} 200 500 0 0 0.25 0.25 {layer=4}
