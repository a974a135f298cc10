* Pump well junctions

* One drawn pump well to the substrate: the kit's ddnwpsub (diodes.lib) for
* 1551.75 um2 and 157.68 um, which Magic's C-only extraction leaves out.
* ngspice-45 evaluates a sidewall depletion charge wrongly beyond fc * php of
* forward bias (0.26 V here) and stops on "timestep too small", which a pump
* well reaches whenever its node swings below the substrate. The sidewall and
* corner charges are therefore written as area junctions with the same
* values, grading and potential; the currents are the kit's cards unchanged.
.subckt well_junction NWELL SUB
Dbottom SUB NWELL well_bottom area=1551.75
Dedge SUB NWELL well_edge area=157.68 pj=157.68
Dcap_bottom SUB NWELL well_cap_bottom area=1551.75
Dcap_side SUB NWELL well_cap_side area=157.68
Dcap_corner SUB NWELL well_cap_corner area=14.4

.model well_bottom d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 ik=1.023e-9
+ xti=2.112 bv=94.7 nbv=6 tcv=-422.386e-6 isr=86e-18 rs=5e5
.model well_edge d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 jsw=17.26e-18
+ ik=1.023e-9 xti=2.112 bv=13.54 tcv=-747.415e-6 isr=10e-18 nbv=0.5 rs=10e3
.model well_cap_bottom d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=70.13e-18
+ mj=0.3874 vj=0.3357 bv=154.5533 nbv=200
.model well_cap_side d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=471.3008e-18
+ mj=0.2842892 vj=0.6372219 bv=154.5533 nbv=200
.model well_cap_corner d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=389.8354e-18
+ mj=0.3029153 vj=0.51 bv=145 nbv=200
.ends well_junction
