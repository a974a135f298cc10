* Load rail and reference start-up on a fast STORE ramp
.include wake.inc

* Newton stalled on the release edge at slow_cold ('timestep too small') with the
* default gmin of 1 pS. 10 pS across each junction lets it through and moves no
* figure by more than 0.1 mV.
.option gmin=1e-11

.control
.include ctl/trim.ctl

* STORE from 0 to 0.85 V in 100 us through 1 kOhm, then held
setplot const
let trial = code_trim
.include ctl/setcode.ctl
alterparam s0 = 0
alterparam t1 = 100u
alterparam s1 = 0.85
alterparam t2 = 200u
alterparam s2 = 0.85
alterparam rsrc = 1k
alterparam ic_store = 0
alterparam iload = 1u
reset
tran 0.1u 200u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(store) v(xdut.vref) v(xdut.ready) v(vload) v(xdut.out)
destroy $curplot

.include ctl/persist.ctl
.endc
