* differentiator
.subckt differentiator a d y vss

* Cpz = N*Cf: ten copies of the 100 fF feedback unit, so the ratio holds over process
XC1 d a cap_cmim w=8.1u l=8.1u
XC2 d a cap_cmim w=8.1u l=8.1u
XC3 d a cap_cmim w=8.1u l=8.1u
XC4 d a cap_cmim w=8.1u l=8.1u
XC5 d a cap_cmim w=8.1u l=8.1u
XC6 d a cap_cmim w=8.1u l=8.1u
XC7 d a cap_cmim w=8.1u l=8.1u
XC8 d a cap_cmim w=8.1u l=8.1u
XC9 d a cap_cmim w=8.1u l=8.1u
XC10 d a cap_cmim w=8.1u l=8.1u

* Rd: (Rd + Ro)*Cpz sets tau, with Ro the CSA's closed-loop output resistance
XRd d y vss rppd w=1u l=87.5u b=0

* wire from the capacitor array to the first summing node
XCw d vss cparasitic c=10f
.ends differentiator
