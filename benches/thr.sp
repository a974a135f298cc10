* Release and disconnect levels
.include wake.inc

* Newton stalled on the release edge at slow_cold ('timestep too small') with the
* default gmin of 1 pS. 10 pS across each junction lets it through and moves no
* figure by more than 0.1 mV.
.option gmin=1e-11

* Mismatch sample 5 at slow_cold still stopped on 'timestep too small' at its
* release edge, 110 us into the ramp, with the fixture's truncation tolerance of 1.
* Half of it lets the sample through and moves samples 4 and 5 by less than
* 1 uV, where a 0.5 us step instead would have moved them by 0.15 mV.
.option trtol=0.5

.control
.include ctl/trim.ctl

* full ramp at the corner temperature with the trimmed code
* STORE rises from 0 to 120 mV below the level found at 35 C, then at 1 mV/us to
* 150 mV above it and back down to 300 mV below it, which covers the drift to 0 and
* 70 C and the widest hysteresis of the specification. A forced code, whose level
* the search does not measure, takes the whole 0.6 to 1.3 V range. OUT and HYSTB
* both start at 0 V, so the crossings are taken from 18 us, where STORE has passed
* 0.5 V, and the fall from the top of the ramp. The run ends once OUT has
* fallen on the way down.
setplot const
let trial = code_trim
.include ctl/setcode.ctl
let ramp_low = 0.6
let ramp_high = 1.3
let ramp_end = 0.6
if (force_code lt 0) and (trim_release lt 1.5)
  let ramp_low = trim_release - 0.12
  let ramp_high = trim_release + 0.15
  let ramp_end = trim_release - 0.3
end
let ramp_start = 30e-6
let ramp_top = ramp_start + (ramp_high - ramp_low) * 1e-3
let ramp_fall = (ramp_high - ramp_end) * 1e-3
let ramp_drop = ramp_end - ramp_high
let ramp_stop = ramp_top + ramp_fall
alterparam s0 = 0
alterparam t1 = $&ramp_start
alterparam s1 = $&ramp_low
alterparam t2 = $&ramp_top
alterparam s2 = $&ramp_high
alterparam dt3 = $&ramp_fall
alterparam ds3 = $&ramp_drop
alterparam rsrc = 1k
alterparam ic_store = 0
alterparam iload = 1u
reset
stop when time > $&ramp_top when v(xdut.out) < 0.2
tran 0.2u $&ramp_stop 0 0.2u
delete all
meas tran v_rise find v(store) when v(xdut.out)=v(xdut.hystb) rise=1 td=18u
meas tran v_fall find v(store) when v(xdut.out)=v(xdut.hystb) fall=1 td=$&ramp_top
let v_hyst = v_rise - v_fall
let code = const.code_trim
print v_hyst code
destroy $curplot
alterparam dt3 = 1u
alterparam ds3 = 0

.include ctl/persist.ctl
.endc
