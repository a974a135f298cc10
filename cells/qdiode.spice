* Quasi-diode
.subckt qdiode A K W

* 1.5 mm, 3 rows of 50 fingers of 10 um, source on the 75 inner strips.
* L = 0.3 um, where the halo leaves the lowest threshold at ss and 0 C: about
* 2.5 times the zero-bias current of 0.13 um for the same anode capacitance.
XM1 K K A W sg13_lv_pmos w=1500u l=0.3u ng=150 as=285p ad=294p ps=1557u pd=1618.8u

.ends qdiode
