* a finger that lost its bulk terminal
.subckt core A K W
X0 A K K sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.3u
.ends core
