v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Discriminator} -860 -1560 0 0 0.6 0.6 {}
T {Levels at tt with inp 30 mV below the threshold, from
signoff sim signoff/bodrin.toml discriminator --corner tt --schematic
(figures *_v); 45.8 uA in all (supply_ua)} -860 -1500 0 0 0.25 0.25 {}
T {Reference copy} -700 -160 0 0 0.4 0.4 {}
T {A 2/4 um copy of the nbias diode takes about 3.9 uA,
which the PMOS diode hands to both tails and to the
hysteresis and keep-alive sources as copies of its finger.} -700 -120 0 0 0.25 0.25 {}
T {Preamplifier} -300 0 0 0 0.4 0.4 {}
T {Tail about 31 uA, eight fingers of the reference.
PMOS pair, so that inputs down to vbl (0.24 V) keep the tail
saturated; 15 um2 each for about 0.8 mV of offset spread,
and W/L 60 near weak inversion for gm. Bulk on the tail for
headroom at ss and cold.
rppd loads of about 20 kOhm drop 0.3 V at balance for a gain
near 5 with no load transistor to mismatch, and recover fast
from the full swing that the baseline gives at rest.} -300 40 0 0 0.25 0.25 {}
T {Wire load} -300 300 0 0 0.4 0.4 {}
T {Estimated wire along the
load resistors} -300 340 0 0 0.25 0.25 {}
T {Hysteresis} -300 -1500 0 0 0.4 0.4 {}
T {About 0.6 uA steered into the side that is ahead,
about 4.5 mV wide (2 Ih/gm), well below the 65 mV
of a 1.5 fC threshold} -300 -1460 0 0 0.25 0.25 {}
T {Comparator} 200 0 0 0 0.4 0.4 {}
T {Tail about 7.7 uA. A 3/0.5 um pair is enough,
because its offset is divided by the preamplifier's gain.
Diodes and mirrors at W/L 0.5 keep their gm, and
so their share of the offset, low.
Keep-alive sources of about 0.6 uA hold the diode that
is off near its threshold, so that it does not start
from 0 V when the input crosses.} 200 40 0 0 0.25 0.25 {}
T {Output} 900 0 0 0 0.4 0.4 {}
T {Mirror into a push-pull node,
then two inverters into the 20 fF
of the hit line} 900 40 0 0 0.25 0.25 {}
T {0.717 V} -110 -890 0 0 0.25 0.25 {layer=4}
T {0.528 V} -310 -560 0 0 0.25 0.25 {layer=4}
T {0.318 V} -10 -560 0 0 0.25 0.25 {layer=4}
T {0.848 V} 340 -890 0 0 0.25 0.25 {layer=4}
T {0.311 V} 150 -400 0 0 0.25 0.25 {layer=4}
T {0.542 V} 430 -400 0 0 0.25 0.25 {layer=4}
T {0.794 V} 680 -850 0 0 0.25 0.25 {layer=4}
T {0.018 V} 880 -560 0 0 0.25 0.25 {layer=4}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -900 0 0 {name=tail1 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -870 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} -170 -900 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} -130 -930 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -130 -900 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -650 0 0 {name=inp l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -620 0 1 {name=l13 lab=left1}
C {lab_pin.sym} -270 -650 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -230 -680 0 1 {name=l15 lab=tail1}
C {lab_pin.sym} -230 -650 0 1 {name=l16 lab=tail1}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -650 0 0 {name=inn l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -620 0 1 {name=l17 lab=right1}
C {lab_pin.sym} -70 -650 0 0 {name=l18 lab=inn}
C {lab_pin.sym} -30 -680 0 1 {name=l19 lab=tail1}
C {lab_pin.sym} -30 -650 0 1 {name=l20 lab=tail1}
C {sg13g2_pr/rppd.sym} -230 -350 0 0 {name=loadl w=0.5u l=53u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -230 -380 0 1 {name=l21 lab=left1}
C {lab_pin.sym} -230 -320 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} -30 -350 0 0 {name=loadr w=0.5u l=53u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -30 -380 0 1 {name=l23 lab=right1}
C {lab_pin.sym} -30 -320 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -250 420 0 0 {name=wireleft model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -250 390 0 1 {name=l25 lab=left1}
C {lab_pin.sym} -250 450 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 420 0 0 {name=wireright model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 390 0 1 {name=l27 lab=right1}
C {lab_pin.sym} -100 450 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -1250 0 0 {name=hyst l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -1220 0 1 {name=l29 lab=steer}
C {lab_pin.sym} -170 -1250 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} -130 -1280 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -130 -1250 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -1100 0 0 {name=steerl l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -1070 0 1 {name=l33 lab=left1}
C {lab_pin.sym} -270 -1100 0 0 {name=l34 lab=hit}
C {lab_pin.sym} -230 -1130 0 1 {name=l35 lab=steer}
C {lab_pin.sym} -230 -1100 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -1100 0 0 {name=steerr l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -1070 0 1 {name=l37 lab=right1}
C {lab_pin.sym} -70 -1100 0 0 {name=l38 lab=hitb}
C {lab_pin.sym} -30 -1130 0 1 {name=l39 lab=steer}
C {lab_pin.sym} -30 -1100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=tail2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 1 {name=l41 lab=tail2}
C {lab_pin.sym} 280 -900 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 320 -930 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 -900 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -650 0 0 {name=pairl l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -620 0 1 {name=l45 lab=left2}
C {lab_pin.sym} 180 -650 0 0 {name=l46 lab=left1}
C {lab_pin.sym} 220 -680 0 1 {name=l47 lab=tail2}
C {lab_pin.sym} 220 -650 0 1 {name=l48 lab=tail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -650 0 0 {name=pairr l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -620 0 1 {name=l49 lab=right2}
C {lab_pin.sym} 380 -650 0 0 {name=l50 lab=right1}
C {lab_pin.sym} 420 -680 0 1 {name=l51 lab=tail2}
C {lab_pin.sym} 420 -650 0 1 {name=l52 lab=tail2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=diodel l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l53 lab=left2}
C {lab_pin.sym} 180 -300 0 0 {name=l54 lab=left2}
C {lab_pin.sym} 220 -270 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=dioder l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l57 lab=right2}
C {lab_pin.sym} 380 -300 0 0 {name=l58 lab=right2}
C {lab_pin.sym} 420 -270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1250 0 0 {name=keepl l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1220 0 1 {name=l61 lab=left2}
C {lab_pin.sym} 180 -1250 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 220 -1280 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 220 -1250 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1250 0 0 {name=keepr l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1220 0 1 {name=l65 lab=right2}
C {lab_pin.sym} 380 -1250 0 0 {name=l66 lab=pgate}
C {lab_pin.sym} 420 -1280 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 420 -1250 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -300 0 0 {name=mirrorl l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -330 0 1 {name=l69 lab=pout}
C {lab_pin.sym} 630 -300 0 0 {name=l70 lab=left2}
C {lab_pin.sym} 670 -270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 670 -300 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -900 0 0 {name=pmirror l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -870 0 1 {name=l73 lab=pout}
C {lab_pin.sym} 630 -900 0 0 {name=l74 lab=pout}
C {lab_pin.sym} 670 -930 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 670 -900 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -900 0 0 {name=pcopy l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -870 0 1 {name=l77 lab=stage}
C {lab_pin.sym} 830 -900 0 0 {name=l78 lab=pout}
C {lab_pin.sym} 870 -930 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 870 -900 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -300 0 0 {name=mirrorr l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 1 {name=l81 lab=stage}
C {lab_pin.sym} 830 -300 0 0 {name=l82 lab=right2}
C {lab_pin.sym} 870 -270 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 870 -300 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -900 0 0 {name=inv1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -870 0 1 {name=l85 lab=hitb}
C {lab_pin.sym} 1080 -900 0 0 {name=l86 lab=stage}
C {lab_pin.sym} 1120 -930 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1120 -900 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=inv1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l89 lab=hitb}
C {lab_pin.sym} 1080 -300 0 0 {name=l90 lab=stage}
C {lab_pin.sym} 1120 -270 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1120 -300 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -900 0 0 {name=inv2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -870 0 1 {name=l93 lab=hit}
C {lab_pin.sym} 1280 -900 0 0 {name=l94 lab=hitb}
C {lab_pin.sym} 1320 -930 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 -900 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=inv2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l97 lab=hit}
C {lab_pin.sym} 1280 -300 0 0 {name=l98 lab=hitb}
C {lab_pin.sym} 1320 -270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l100 lab=vss}
