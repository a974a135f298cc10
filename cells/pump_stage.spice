* Pump stage
.subckt pump_stage RF IN OUT VSS WB P

* Diodes. The second well sits on WB, the output of the stage two below.
XD1 IN P P qdiode
XD2 P OUT WB qdiode

* Coupling, 6 x 7.5 pF = 45 pF, at least 20 x the 2.0 pF on P
* MIM.g limits one plate to 5625 um2.
XCC1 P RF cap_cmim w=70u l=71u
XCC2 P RF cap_cmim w=70u l=71u
XCC3 P RF cap_cmim w=70u l=71u
XCC4 P RF cap_cmim w=70u l=71u
XCC5 P RF cap_cmim w=70u l=71u
XCC6 P RF cap_cmim w=70u l=71u

* Hold, 45 pF: keeps OUT's RF swing through the diodes near 4 %
XCH1 OUT VSS cap_cmim w=70u l=71u
XCH2 OUT VSS cap_cmim w=70u l=71u
XCH3 OUT VSS cap_cmim w=70u l=71u
XCH4 OUT VSS cap_cmim w=70u l=71u
XCH5 OUT VSS cap_cmim w=70u l=71u
XCH6 OUT VSS cap_cmim w=70u l=71u

.ends pump_stage
