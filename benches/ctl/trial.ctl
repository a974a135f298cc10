* set STORE to rise fast from 0.6 to 0.85 V, then at 1 mV/us to 1.15 V, RF off
* A trial code only has to be placed against the 1.00 V target, and only the two codes
* next to it need their level. The run still starts from 0.6 V, where the operating
* point is found directly; started higher, it went through source stepping at some
* codes and the release edge then stopped ngspice.
alterparam s0 = 0.6
alterparam t1 = 25u
alterparam s1 = 0.85
alterparam t2 = 325u
alterparam s2 = 1.15
alterparam rsrc = 1k
alterparam ic_store = 0.6
alterparam iload = 1u
alterparam rf_amp = 0
