* Pump stage
.subckt pump_stage RF IN OUT VSS WB P WA

* Diodes
* The first well sits on WA, the cathode P, so the threshold drops while the
* diode conducts and Vgs = Vbs = 0 in reverse. A well on the anode would
* forward-bias the source in reverse (87 % eta at 70 C). In stage 1, P dips
* below VSS on each negative half-cycle and forward-biases that well to the
* substrate for part of the cycle.
* The second well sits on WB, the stage's input, a static forward bias of
* one stage step at the cathode. At two steps (0.56 V at 1.4 V) the cathode
* junction and its vertical PNP cut eta to 75 % at ss and 70 C; one step
* leaves the pump at 1.09 V into 1 uA at tt and 0 C.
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
