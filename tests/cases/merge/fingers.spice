* four fingers of one diode in both orientations, two of another with another bulk
.subckt core RF OUT VSS
X0 a k k w sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.3u pre_layout=0
X1 k k a w sg13_lv_pmos ad=2p pd=20u as=1p ps=10u w=10u l=0.3u pre_layout=0
X2 a k k w sg13_lv_pmos ad=1p pd=10u as=2p
+ ps=20u w=10u l=0.3u pre_layout=0
X3 k k a w sg13_lv_pmos ad=2p pd=20u as=1p ps=10u w=10u l=0.3u pre_layout=0
X4 a k k VSS sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=5u l=0.3u pre_layout=0
X5 k k a VSS sg13_lv_pmos ad=2p pd=20u as=1p ps=10u w=5u l=0.3u pre_layout=0
X6 OUT VSS cap_cmim l=71u w=70u
Cw0 a VSS 1.5e-15
Cw1 k VSS 2.5e-15
.ends core
