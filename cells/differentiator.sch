v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differentiator} -160 -420 0 0 0.6 0.6 {}
T {Levels and currents at tt (1.2 V, 27 C) at the channel's operating point:
signoff sim signoff/bodrin.toml shaper_dc --corner tt --schematic} -160 -360 0 0 0.25 0.25 {layer=4}
C {iopin.sym} -320 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -320 -370 0 0 {name=p2 lab=d}
C {iopin.sym} -320 -340 0 0 {name=p3 lab=y}
C {iopin.sym} -320 -310 0 0 {name=p4 lab=vss}
T {Low-pass} -160 -260 0 0 0.4 0.4 {}
T {About 14 ns from rppd into an NMOS gate.
The gate capacitance moves against the rppd
corner, about 5 % either way, so the delay
spreads less over the corners than the shaper's
rppd and MIM time constants, which widens
the peaking window.} -160 200 0 0 0.2 0.2 {layer=8}
N -120 0 -30 0 {lab=a}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=a}
T {a 1.006 V} -160 30 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 0 0 3 0 {name=Rb w=1u l=42.9u model=rppd body=vss spiceprefix=X b=0 m=1}
N 30 0 1300 0 {lab=b}
C {lab_pin.sym} 1300 0 0 1 {name=l6 lab=b}
T {b 1.006 V, no DC current in Rb} 440 20 0 0 0.25 0.25 {layer=4}
N 80 80 80 0 {lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=Mcb l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 50 120 150 {lab=vss}
C {lab_pin.sym} 120 150 0 1 {name=l2 lab=vss}
T {Pole-zero capacitor Cpz} 160 -260 0 0 0.4 0.4 {}
T {Cpz = N Cf, ten copies of the 100 fF feedback unit,
so that the ratio to Cf holds over process} 160 -220 0 0 0.2 0.2 {layer=8}
N 100 -120 1730 -120 {lab=d}
C {lab_pin.sym} 100 -120 0 0 {name=l3 lab=d}
T {d 0.817 V} -20 -160 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 160 -60 0 0 {name=C1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 160 -90 160 -120 {lab=d}
N 160 -30 160 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 280 -60 0 0 {name=C2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 280 -90 280 -120 {lab=d}
N 280 -30 280 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 400 -60 0 0 {name=C3 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 400 -90 400 -120 {lab=d}
N 400 -30 400 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 520 -60 0 0 {name=C4 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 520 -90 520 -120 {lab=d}
N 520 -30 520 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 640 -60 0 0 {name=C5 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 640 -90 640 -120 {lab=d}
N 640 -30 640 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 760 -60 0 0 {name=C6 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 760 -90 760 -120 {lab=d}
N 760 -30 760 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 880 -60 0 0 {name=C7 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 880 -90 880 -120 {lab=d}
N 880 -30 880 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 1000 -60 0 0 {name=C8 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 1000 -90 1000 -120 {lab=d}
N 1000 -30 1000 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 1120 -60 0 0 {name=C9 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 1120 -90 1120 -120 {lab=d}
N 1120 -30 1120 0 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 1240 -60 0 0 {name=C10 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 1240 -90 1240 -120 {lab=d}
N 1240 -30 1240 0 {lab=b}
T {Wire load} 1300 -320 0 0 0.4 0.4 {}
T {Estimated wire from the capacitor
array to the first summing node} 1300 -280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1400 -150 2 0 {name=Cw model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -180 0 1 {name=l4 lab=vss}
T {Differentiator resistor Rd} 1640 -320 0 0 0.4 0.4 {}
T {(Rd + Rb + Rf) Cpz sets the shaping time,
with Rf about 1.7 kohm from the CSA's follower} 1640 -280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1760 -120 3 0 {name=Rd w=1u l=44.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1790 -120 1880 -120 {lab=y}
C {lab_pin.sym} 1880 -120 0 1 {name=l5 lab=y}
T {y 0.818 V} 1900 -160 0 0 0.25 0.25 {layer=4}
T {121 nA from y to d, the pole-zero current} 1640 -200 0 0 0.25 0.25 {layer=4}
