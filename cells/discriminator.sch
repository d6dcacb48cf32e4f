v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Discriminator} -860 -1500 0 0 0.6 0.6 {}
C {ipin.sym} -820 -1400 0 0 {name=p1 lab=inp}
C {ipin.sym} -820 -1370 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -1340 0 0 {name=p3 lab=hit}
C {ipin.sym} -820 -1310 0 0 {name=p4 lab=nbias}
C {iopin.sym} -800 -1280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -1250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -300 0 0 {name=bias l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l1 lab=pgate}
C {lab_pin.sym} -520 -300 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} -480 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -480 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -900 0 0 {name=pdiode l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -870 0 1 {name=l5 lab=pgate}
C {lab_pin.sym} -520 -900 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} -480 -930 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -480 -900 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -900 0 0 {name=tail1 l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -870 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} -170 -900 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} -130 -930 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -130 -900 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -650 0 0 {name=inp l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -620 0 1 {name=l13 lab=left1}
C {lab_pin.sym} -270 -650 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -230 -680 0 1 {name=l15 lab=tail1}
C {lab_pin.sym} -230 -650 0 1 {name=l16 lab=tail1}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -650 0 0 {name=inn l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -620 0 1 {name=l17 lab=right1}
C {lab_pin.sym} -70 -650 0 0 {name=l18 lab=inn}
C {lab_pin.sym} -30 -680 0 1 {name=l19 lab=tail1}
C {lab_pin.sym} -30 -650 0 1 {name=l20 lab=tail1}
C {sg13g2_pr/rppd.sym} -230 -350 0 0 {name=loadl w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -230 -380 0 1 {name=l21 lab=left1}
C {lab_pin.sym} -230 -320 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} -30 -350 0 0 {name=loadr w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -30 -380 0 1 {name=l23 lab=right1}
C {lab_pin.sym} -30 -320 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -1250 0 0 {name=hyst l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -1220 0 1 {name=l25 lab=steer}
C {lab_pin.sym} -170 -1250 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} -130 -1280 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -130 -1250 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -1100 0 0 {name=steerl l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -1070 0 1 {name=l29 lab=left1}
C {lab_pin.sym} -270 -1100 0 0 {name=l30 lab=hit}
C {lab_pin.sym} -230 -1130 0 1 {name=l31 lab=steer}
C {lab_pin.sym} -230 -1100 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -1100 0 0 {name=steerr l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -1070 0 1 {name=l33 lab=right1}
C {lab_pin.sym} -70 -1100 0 0 {name=l34 lab=hitb}
C {lab_pin.sym} -30 -1130 0 1 {name=l35 lab=steer}
C {lab_pin.sym} -30 -1100 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=tail2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 1 {name=l37 lab=tail2}
C {lab_pin.sym} 280 -900 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 320 -930 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 -900 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -650 0 0 {name=pairl l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -620 0 1 {name=l41 lab=left2}
C {lab_pin.sym} 180 -650 0 0 {name=l42 lab=left1}
C {lab_pin.sym} 220 -680 0 1 {name=l43 lab=tail2}
C {lab_pin.sym} 220 -650 0 1 {name=l44 lab=tail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -650 0 0 {name=pairr l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -620 0 1 {name=l45 lab=right2}
C {lab_pin.sym} 380 -650 0 0 {name=l46 lab=right1}
C {lab_pin.sym} 420 -680 0 1 {name=l47 lab=tail2}
C {lab_pin.sym} 420 -650 0 1 {name=l48 lab=tail2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=diodel l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l49 lab=left2}
C {lab_pin.sym} 180 -300 0 0 {name=l50 lab=left2}
C {lab_pin.sym} 220 -270 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=dioder l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l53 lab=right2}
C {lab_pin.sym} 380 -300 0 0 {name=l54 lab=right2}
C {lab_pin.sym} 420 -270 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -300 0 0 {name=mirrorl l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -330 0 1 {name=l57 lab=pout}
C {lab_pin.sym} 630 -300 0 0 {name=l58 lab=left2}
C {lab_pin.sym} 670 -270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 670 -300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -900 0 0 {name=pmirror l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -870 0 1 {name=l61 lab=pout}
C {lab_pin.sym} 630 -900 0 0 {name=l62 lab=pout}
C {lab_pin.sym} 670 -930 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 670 -900 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -900 0 0 {name=pcopy l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -870 0 1 {name=l65 lab=stage}
C {lab_pin.sym} 830 -900 0 0 {name=l66 lab=pout}
C {lab_pin.sym} 870 -930 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 870 -900 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -300 0 0 {name=mirrorr l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 1 {name=l69 lab=stage}
C {lab_pin.sym} 830 -300 0 0 {name=l70 lab=right2}
C {lab_pin.sym} 870 -270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 870 -300 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -900 0 0 {name=inv1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -870 0 1 {name=l73 lab=hitb}
C {lab_pin.sym} 1080 -900 0 0 {name=l74 lab=stage}
C {lab_pin.sym} 1120 -930 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1120 -900 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=inv1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l77 lab=hitb}
C {lab_pin.sym} 1080 -300 0 0 {name=l78 lab=stage}
C {lab_pin.sym} 1120 -270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1120 -300 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -900 0 0 {name=inv2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -870 0 1 {name=l81 lab=hit}
C {lab_pin.sym} 1280 -900 0 0 {name=l82 lab=hitb}
C {lab_pin.sym} 1320 -930 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1320 -900 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=inv2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l85 lab=hit}
C {lab_pin.sym} 1280 -300 0 0 {name=l86 lab=hitb}
C {lab_pin.sym} 1320 -270 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l88 lab=vss}
