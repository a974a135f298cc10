* Quiescent current
.include wake.inc

* Feed that stops at feed_stop, for the hold-up run. It stands in for the
* pump, which the bench keeps off, and leaves STORE free once it stops.
.param feed_stop=0
Bfeed src STORE I = V(src, STORE) / 1k * 0.5 * (1 - tanh((time - {feed_stop}) / 1u))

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

* Hold-up: released at the corner level with the core at 1 uA, then the feed
* stops at 100 us and the 1 nF store carries the core and the leakage alone
setplot const
alterparam rsrc = 1e12
alterparam feed_stop = 100u
alterparam iload = 1u
reset
tran 0.2u 1000u 0 0.2u
let t_disconnect = 0
meas tran t_disconnect when v(xdut.out)=v(xdut.hystb) fall=1
if t_disconnect gt 100e-6
  let t_hold_us = (t_disconnect - 100e-6) * 1e6
  print t_hold_us
else
  echo no disconnect within 900 us of the feed stopping
end
destroy $curplot

* Take the feed off again, so that the persistence check runs as it did first
alterparam feed_stop = 0

.include ctl/persist.ctl
.endc
