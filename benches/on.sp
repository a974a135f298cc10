* Load rail after release
.include wake.inc

* Newton stalled on the release edge at slow_cold ('timestep too small') with the
* default gmin of 1 pS. 10 pS across each junction lets it through and moves no
* figure by more than 0.1 mV.
.option gmin=1e-11

.control
.include ctl/trim.ctl

* Charge STORE through release at 1 mV/us from a ramp behind 100 kOhm. The
* source is soft enough that charge sharing into the load shows as it would
* from the pump, and stiff enough to outrun the pump's reverse leakage at
* fast_hot, which reaches microamps with RF off. STORE starts from 0 V, where
* the operating point is found directly, and the source's lead-in to 0.7 V
* leaves STORE within 10 mV of its steady 0.1 V lag by release.
setplot const
let trial = code_trim
.include ctl/setcode.ctl
alterparam s0 = 0
alterparam t1 = 30u
alterparam s1 = 0.7
alterparam t2 = 830u
alterparam s2 = 1.5
alterparam rsrc = 100k
alterparam ic_store = 0
alterparam iload = 1u
reset
tran 0.2u 830u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata on.dat v(store) v(vload) v(xdut.out) v(xdut.hystb)
destroy $curplot

.include ctl/persist.ctl
.endc
