* feedback
.subckt feedback in out pz vgf vss

* WL = 10 um2 for the Mf to Mpz match, long enough to stay in weak inversion at 8 to 17 nA
XMf in vgf out vss sg13_lv_nmos w=1u l=10u

* pole-zero copies of Mf, N = 10, repeated so that each draws its own mismatch
XMpz1 pz vgf out vss sg13_lv_nmos w=1u l=10u
XMpz2 pz vgf out vss sg13_lv_nmos w=1u l=10u
XMpz3 pz vgf out vss sg13_lv_nmos w=1u l=10u
XMpz4 pz vgf out vss sg13_lv_nmos w=1u l=10u
XMpz5 pz vgf out vss sg13_lv_nmos w=1u l=10u
XMpz6 pz vgf out vss sg13_lv_nmos w=1u l=10u
XMpz7 pz vgf out vss sg13_lv_nmos w=1u l=10u
XMpz8 pz vgf out vss sg13_lv_nmos w=1u l=10u
XMpz9 pz vgf out vss sg13_lv_nmos w=1u l=10u
XMpz10 pz vgf out vss sg13_lv_nmos w=1u l=10u

* Cf = 100 fF, with the plate edge
XCf in out cap_cmim w=8.1u l=8.1u

.ends feedback
