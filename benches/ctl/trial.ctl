* set STORE to rise from 0 to 0.85 V in 30 us, then at 1 mV/us to 1.15 V, RF off
* A trial code only has to be placed against the 1.00 V target, and only the two codes
* next to it need their level. The run starts from STORE = 0, where every node of the
* macro is at 0 V and the operating point is found directly. Started at 0.6 V with the
* reference's nodes free, the operating point of some mismatch samples came only from
* source stepping or ngspice's transient fallback, whose end is not a DC state.
alterparam s0 = 0
alterparam t1 = 30u
alterparam s1 = 0.85
alterparam t2 = 330u
alterparam s2 = 1.15
alterparam rsrc = 1k
alterparam ic_store = 0
alterparam iload = 1u
alterparam rf_amp = 0
