* feedback
.subckt feedback in out pz vgf vss

* WL = 10 um2 for the Mf to Mpz match, W/L = 0.4 so that it stays deep in weak inversion at 8 to 17 nA, where its capacitance at out is smallest
XMf in vgf out vss sg13_lv_nmos w=2u l=5u

* pole-zero copies of Mf, N = 10, repeated so that each draws its own mismatch
XMpz1 pz vgf out vss sg13_lv_nmos w=2u l=5u
XMpz2 pz vgf out vss sg13_lv_nmos w=2u l=5u
XMpz3 pz vgf out vss sg13_lv_nmos w=2u l=5u
XMpz4 pz vgf out vss sg13_lv_nmos w=2u l=5u
XMpz5 pz vgf out vss sg13_lv_nmos w=2u l=5u
XMpz6 pz vgf out vss sg13_lv_nmos w=2u l=5u
XMpz7 pz vgf out vss sg13_lv_nmos w=2u l=5u
XMpz8 pz vgf out vss sg13_lv_nmos w=2u l=5u
XMpz9 pz vgf out vss sg13_lv_nmos w=2u l=5u
XMpz10 pz vgf out vss sg13_lv_nmos w=2u l=5u

* Cf = 100 fF, with the plate edge
XCf in out cap_cmim w=8.1u l=8.1u

.ends feedback
