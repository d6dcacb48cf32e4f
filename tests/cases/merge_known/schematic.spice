* pair
.subckt pair d g s b
XM1 d g s b sg13_lv_pmos w=30u l=0.13u ng=3
XM2 d g b b sg13_lv_pmos w=5u l=0.13u
XM3a n1 g n2 b sg13_lv_pmos w=1u l=1u
XM3b n2 g n1 b sg13_lv_pmos w=1u l=1u
XR1 d s b rppd w=1u l=3u b=0
.ends pair
