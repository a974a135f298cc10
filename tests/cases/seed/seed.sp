* Mismatch draw across reset
.param load=100n
Xm gate gate 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibias 0 gate {load}
XR1 top 0 0 rhigh w=0.5u l=10u b=0
Vtop top 0 1
.control
op
print v(gate) i(vtop)
alterparam load = 200n
reset
alterparam load = 100n
reset
op
print v(gate) i(vtop)
.endc
.end
