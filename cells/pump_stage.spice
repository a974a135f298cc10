* Pump stage
.subckt pump_stage RF IN OUT VSS WB P WA

* Diodes
* The first well sits on WA, its cathode P in every stage but the first,
* whose P swings below VSS and would forward-bias its well to the substrate
* (5.7 uA at fast_hot with the PNPs), so its well is on VSS. The second well
* sits on WB, the output of the stage two below, a static forward bias that
* lowers its threshold at ss and 0 C, where the pump is weakest.
XD1 IN P WA qdiode
XD2 P OUT WB qdiode

* Coupling, 4 x 7.5 pF = 30 pF
* Seven plates a stage keep the pump's 35 plates under the kit's recommended
* MIM total per chip (MIM.gR, 174800 um2). Six coupling and six hold plates
* raised the slow_cold output by under 10 mV. MIM.g limits a plate to 5625 um2.
XCC1 P RF cap_cmim w=70u l=71u
XCC2 P RF cap_cmim w=70u l=71u
XCC3 P RF cap_cmim w=70u l=71u
XCC4 P RF cap_cmim w=70u l=71u

* Hold, 3 x 7.5 pF = 22 pF: OUT sees RF only through the diodes
XCH1 OUT VSS cap_cmim w=70u l=71u
XCH2 OUT VSS cap_cmim w=70u l=71u
XCH3 OUT VSS cap_cmim w=70u l=71u

.ends pump_stage
