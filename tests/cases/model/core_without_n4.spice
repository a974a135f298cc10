* test core without nx
.subckt rect_core RF OUT VSS
X0 p1 p1 VSS VSS sg13_lv_pmos w=1u l=0.3u
X1 n1 n1 p1 VSS sg13_lv_pmos w=1u l=0.3u
X2 p2 p2 n1 VSS sg13_lv_pmos w=1u l=0.3u
X3 n2 n2 p2 VSS sg13_lv_pmos w=1u l=0.3u
X4 p3 p3 n2 VSS sg13_lv_pmos w=1u l=0.3u
X5 n3 n3 p3 VSS sg13_lv_pmos w=1u l=0.3u
X6 p4 p4 n3 VSS sg13_lv_pmos w=1u l=0.3u
X7 nx nx p4 VSS sg13_lv_pmos w=1u l=0.3u
X8 p5 p5 nx VSS sg13_lv_pmos w=1u l=0.3u
X9 OUT OUT p5 VSS sg13_lv_pmos w=1u l=0.3u
C1 p1 RF 30p
.ends rect_core
