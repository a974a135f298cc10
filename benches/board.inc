* Board and bench parts

* Sensor core model: 100 pF on its rail and 1 uA once the rail is up.
* iload = 0 leaves the core idle.
.subckt sensor_core VLOAD VSS iload=1u
Crail VLOAD VSS 100p
Bload VLOAD VSS I = {iload} * 0.5 * (1 + tanh((V(VLOAD, VSS) - 0.4) / 0.05))
.ends sensor_core

* Bench shunt that keeps STORE at or below 1.4 V: 1 uA at 1.40 V, one decade
* every 11.5 mV. A behavioural law keeps it the same at every corner.
.subckt bench_shunt STORE VSS
Bshunt STORE VSS I = 1u * exp(min((V(STORE, VSS) - 1.4) / 0.005, 30))
.ends bench_shunt
