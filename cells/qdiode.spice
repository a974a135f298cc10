* Quasi-diode
.subckt qdiode A K W

* 1.5 mm, 3 rows of 50 fingers of 10 um, source on the 75 inner strips.
* Width reaches the 1.4 V clamp at typ with P parasitics below 1/20 of 45 pF.
XM1 K K A W sg13_lv_pmos w=1500u l=0.3u ng=150 as=285p ad=294p ps=1557u pd=1618.8u

.ends qdiode
