* capacitors only
.subckt core A B
X0 A B cap_cmim l=71u w=70u
Cw0 A B 1e-15
.ends core
