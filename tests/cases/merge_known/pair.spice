* pair, extracted by Magic
.subckt pair d g s b
X0 d g s b sg13_lv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=0.13u pre_layout=0
X1 s g d b sg13_lv_pmos ad=3p pd=12u as=4p ps=14u w=10u l=0.13u pre_layout=0
X2 d g s b sg13_lv_pmos ad=2p pd=10u as=100p ps=900u w=10u l=0.13u pre_layout=0
X3 b b b b sg13_lv_pmos ad=0 pd=0 as=0 ps=0 w=10u l=0.13u pre_layout=0
X4 b b b b sg13_lv_pmos ad=0 pd=0 as=0 ps=0 w=10u l=0.13u pre_layout=0
X5 d g b b sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u pre_layout=0
X6 n1 g n2 b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X7 n2 g n1 b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X8 s d b rppd l=3u w=1u
Cw0 d g 1f
Cw1 d s 2.5f
.ends pair
