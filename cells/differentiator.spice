* differentiator
.subckt differentiator a d y vss

* low-pass ahead of Cpz, about 10 ns, from rppd into an NMOS gate capacitor
* The gate capacitor moves against the rppd corner (about 5 % either way), so this delay spreads
* less over the corners than the shaper's rppd and cap_cmim time constants, which widens the peaking window.
XRb a b vss rppd w=1u l=40u b=0
XMcb vss b vss vss sg13_lv_nmos w=10u l=10u

* Cpz = N*Cf: ten copies of the 100 fF feedback unit, so the ratio holds over process
XC1 d b cap_cmim w=8.1u l=8.1u
XC2 d b cap_cmim w=8.1u l=8.1u
XC3 d b cap_cmim w=8.1u l=8.1u
XC4 d b cap_cmim w=8.1u l=8.1u
XC5 d b cap_cmim w=8.1u l=8.1u
XC6 d b cap_cmim w=8.1u l=8.1u
XC7 d b cap_cmim w=8.1u l=8.1u
XC8 d b cap_cmim w=8.1u l=8.1u
XC9 d b cap_cmim w=8.1u l=8.1u
XC10 d b cap_cmim w=8.1u l=8.1u

* Rd: (Rd + Rb + Rf)*Cpz sets tau, with Rf the output resistance of the CSA's follower, about 1.7 kohm
XRd d y vss rppd w=1u l=41.5u b=0

* wire from the capacitor array to the first summing node
XCw d vss cparasitic c=10f
.ends differentiator
