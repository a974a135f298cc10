* Quiescent current
.include wake.inc

.control
.include ctl/trim.ctl

* Start from the operating point with STORE held at the corner level. Above the
* trimmed release level the released state is the only one, and the pump's
* ladder starts at its leakage balance, which a ramp would leave for milliseconds.
setplot const
let trial = code_trim
.include ctl/setcode.ctl
alterparam s0 = $&vdd_level
alterparam t1 = 100u
alterparam s1 = $&vdd_level
alterparam t2 = 400u
alterparam s2 = $&vdd_level
alterparam rsrc = 1k
alterparam ic_store = $&vdd_level
alterparam iload = 0
reset
tran 0.2u 400u 0 0.2u
meas tran i_store avg i(vsrc) from=300u to=400u
meas tran vload_end find v(vload) at=399u
let i_na = -i_store * 1e9
print i_na
if vload_end < 0.9 * vdd_level
  echo Error: the load rail is not connected at the end of the run, so the macro is not released
end
destroy $curplot

.include ctl/persist.ctl
.endc
