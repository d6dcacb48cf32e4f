v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback} -400 -340 0 0 0.6 0.6 {}
T {Levels and currents at tt (1.2 V, 27 C) from the CSA testbench with its stand-in shaper load:
signoff sim signoff/bodrin.toml csa_op --corner tt --schematic} -400 -280 0 0 0.25 0.25 {layer=4}
C {iopin.sym} -560 -260 0 0 {name=p1 lab=in}
C {iopin.sym} -560 -230 0 0 {name=p2 lab=out}
C {iopin.sym} -560 -200 0 0 {name=p3 lab=pz}
C {iopin.sym} -560 -170 0 0 {name=p4 lab=vgf}
C {iopin.sym} -560 -140 0 0 {name=p5 lab=vss}
C {iopin.sym} -560 -110 0 0 {name=p6 lab=pzf}
T {Feedback device and capacitor} -400 -180 0 0 0.4 0.4 {}
N -200 -30 -200 -80 {lab=in}
N -280 -80 20 -80 {lab=in}
N 20 -80 20 -30 {lab=in}
C {lab_pin.sym} -280 -80 0 0 {name=l1 lab=in}
T {in 0.814 V} -400 -120 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=Cf model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
T {100 fF with
the plate edge} -400 -20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mf l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vgf}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
T {vgf 0.845 V} -90 20 0 0 0.25 0.25 {layer=4}
T {12.1 nA from in to out} 40 40 0 0 0.25 0.25 {layer=4}
T {10 um2 of gate for the match to Mpz.
W/L = 0.4 keeps it deep in weak inversion
at 8 to 17 nA, where its capacitance
at out is least.} -120 120 0 0 0.2 0.2 {layer=8}
N -200 30 -200 80 {lab=out}
N 20 30 20 80 {lab=out}
N -280 80 1720 80 {lab=out}
C {lab_pin.sym} -280 80 0 0 {name=l4 lab=out}
T {out 0.640 V} -400 100 0 0 0.25 0.25 {layer=4}
T {Pole-zero copies, N = 10} 220 -180 0 0 0.4 0.4 {}
T {Copies of Mf, each its own instance,
so that each draws its own mismatch} 220 120 0 0 0.2 0.2 {layer=8}
N 280 -80 1780 -80 {lab=pz}
C {lab_pin.sym} 1780 -80 0 1 {name=l5 lab=pz}
T {pz 0.820 V} 1780 -120 0 0 0.25 0.25 {layer=4}
T {121 nA in all,
from pz to out} 1780 -40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Mpz1 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 -30 280 -80 {lab=pz}
N 280 30 280 80 {lab=out}
C {lab_pin.sym} 240 0 0 0 {name=l11 lab=vgf}
C {lab_pin.sym} 280 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mpz2 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 -30 440 -80 {lab=pz}
N 440 30 440 80 {lab=out}
C {lab_pin.sym} 400 0 0 0 {name=l13 lab=vgf}
C {lab_pin.sym} 440 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=Mpz3 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -30 600 -80 {lab=pz}
N 600 30 600 80 {lab=out}
C {lab_pin.sym} 560 0 0 0 {name=l15 lab=vgf}
C {lab_pin.sym} 600 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=Mpz4 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 -30 760 -80 {lab=pz}
N 760 30 760 80 {lab=out}
C {lab_pin.sym} 720 0 0 0 {name=l17 lab=vgf}
C {lab_pin.sym} 760 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mpz5 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -30 920 -80 {lab=pz}
N 920 30 920 80 {lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l19 lab=vgf}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=Mpz6 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 -30 1080 -80 {lab=pz}
N 1080 30 1080 80 {lab=out}
C {lab_pin.sym} 1040 0 0 0 {name=l21 lab=vgf}
C {lab_pin.sym} 1080 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Mpz7 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 -30 1240 -80 {lab=pz}
N 1240 30 1240 80 {lab=out}
C {lab_pin.sym} 1200 0 0 0 {name=l23 lab=vgf}
C {lab_pin.sym} 1240 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=Mpz8 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 -30 1400 -80 {lab=pz}
N 1400 30 1400 80 {lab=out}
C {lab_pin.sym} 1360 0 0 0 {name=l25 lab=vgf}
C {lab_pin.sym} 1400 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=Mpz9 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 -30 1560 -80 {lab=pz}
N 1560 30 1560 80 {lab=out}
C {lab_pin.sym} 1520 0 0 0 {name=l27 lab=vgf}
C {lab_pin.sym} 1560 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=Mpz10 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 -30 1720 -80 {lab=pz}
N 1720 30 1720 80 {lab=out}
C {lab_pin.sym} 1680 0 0 0 {name=l29 lab=vgf}
C {lab_pin.sym} 1720 0 0 1 {name=l30 lab=vss}
T {Fast pole-zero copies, Nf = 4} 220 220 0 0 0.4 0.4 {}
T {Four copies into the fast path's CR node, with Cdf = 4 Cf.
Four, because each copy adds its capacitance to out inside the CSA loop.} 220 480 0 0 0.2 0.2 {layer=8}
N 280 320 820 320 {lab=pzf}
C {lab_pin.sym} 820 320 0 1 {name=l6 lab=pzf}
N 280 440 820 440 {lab=out}
C {lab_pin.sym} 820 440 0 1 {name=l7 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=Mpzf1 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 370 280 320 {lab=pzf}
N 280 430 280 440 {lab=out}
C {lab_pin.sym} 240 400 0 0 {name=l31 lab=vgf}
C {lab_pin.sym} 280 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=Mpzf2 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 370 440 320 {lab=pzf}
N 440 430 440 440 {lab=out}
C {lab_pin.sym} 400 400 0 0 {name=l33 lab=vgf}
C {lab_pin.sym} 440 400 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=Mpzf3 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 370 600 320 {lab=pzf}
N 600 430 600 440 {lab=out}
C {lab_pin.sym} 560 400 0 0 {name=l35 lab=vgf}
C {lab_pin.sym} 600 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 400 0 0 {name=Mpzf4 l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 370 760 320 {lab=pzf}
N 760 430 760 440 {lab=out}
C {lab_pin.sym} 720 400 0 0 {name=l37 lab=vgf}
C {lab_pin.sym} 760 400 0 1 {name=l38 lab=vss}
