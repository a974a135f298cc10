* Release and disconnect levels
.include wake.inc

* Newton stalled on the release edge at slow_cold ('timestep too small') with the
* default gmin of 1 pS. 10 pS across each junction lets it through and moves no
* figure by more than 0.1 mV.
.option gmin=1e-11

.control
set narrow_trim
.include ctl/trim.ctl

* full ramp at the corner temperature with the trimmed code
setplot const
let trial = code_trim
.include ctl/setcode.ctl
alterparam s0 = 0.6
alterparam t1 = 700u
alterparam s1 = 1.3
alterparam t2 = 1400u
alterparam s2 = 0.6
alterparam rsrc = 1k
alterparam ic_store = 0.6
alterparam iload = 1u
reset
tran 0.2u 1400u 0 0.2u
meas tran v_rise find v(store) when v(xdut.out)=v(xdut.hystb) rise=1
meas tran v_fall find v(store) when v(xdut.out)=v(xdut.hystb) fall=1
let v_hyst = v_rise - v_fall
let code = const.code_trim
print v_hyst code
destroy $curplot

.include ctl/persist.ctl
.endc
