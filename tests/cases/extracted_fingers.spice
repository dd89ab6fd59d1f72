* two fingers in both orientations, a shorted dummy, a floating island
.subckt pair in out vdd vss
X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0 rfmode=1
X2 s g d vss sg13_lv_nmos ad=3p pd=8u as=0.5p ps=2u w=5u l=1u pre_layout=0 rfmode=1
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X4 in g vss rppd l=10u w=1u b=0
X5 vdd out vss rppd l=10u w=1u b=0
X6 out d vss rppd l=10u w=1u b=0
Cw0 island in 2e-15
Cw1 island out 6e-15
Cw2 d vss 1e-15
Rfloat0 island 0 1e15
.ends pair
