* a finger with a width that is not a number
.subckt core A K W
X0 A K K W sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=ten l=0.3u
.ends core
