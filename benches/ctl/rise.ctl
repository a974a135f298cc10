* set STORE to rise from 0.6 to 1.3 V at 1 mV/us through 1 kOhm, RF off
alterparam s0 = 0.6
alterparam t1 = 700u
alterparam s1 = 1.3
alterparam t2 = 701u
alterparam s2 = 1.3
alterparam rsrc = 1k
alterparam ic_store = 0.6
alterparam iload = 1u
alterparam rf_amp = 0
