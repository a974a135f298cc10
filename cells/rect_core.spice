* Rectifier core
.include pump_stage.spice

.subckt rect_core RF OUT VSS
XS1 RF VSS N1 VSS VSS P1 P1 pump_stage
XS2 RF N1 N2 VSS N1 P2 P2 pump_stage
XS3 RF N2 N3 VSS N2 P3 P3 pump_stage
XS4 RF N3 N4 VSS N3 P4 P4 pump_stage
XS5 RF N4 OUT VSS N4 P5 P5 pump_stage
.ends rect_core
