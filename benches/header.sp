* Header resistance against STORE
.include wake.inc

* Newton stalled on the release edge at slow_cold ('timestep too small') with the
* default gmin of 1 pS, as in the other benches that pass through release.
.option gmin=1e-11

* STORE staircase from 1.4 V down to 0.82 V, taken over from the bench's own
* source once the load is on. Each level is held 20 us, the first 10 us with
* 10 uA drawn from the load rail and the next 10 us with 20 uA. The drop at
* 10 uA is the one that the detector model's fit takes.
.param rstep=1e12
Vstep step 0 PWL(0 1.4 20u 1.4 25u 1.3 45u 1.3 50u 1.2 70u 1.2 75u 1.1 95u 1.1 100u 1 120u 1
+ 125u 0.95 145u 0.95 150u 0.9 170u 0.9 175u 0.86 195u 0.86 200u 0.82 220u 0.82)
Rstep step STORE {rstep}
Vprobe probe_ua 0 PWL(0 10 10u 10 11u 20 20u 20 21u 10 25u 10 35u 10 36u 20 45u 20 46u 10
+ 50u 10 60u 10 61u 20 70u 20 71u 10 75u 10 85u 10 86u 20 95u 20 96u 10
+ 100u 10 110u 10 111u 20 120u 20 121u 10 125u 10 135u 10 136u 20 145u 20
+ 146u 10 150u 10 160u 10 161u 20 170u 20 171u 10 175u 10 185u 10 186u 20
+ 195u 20 196u 10 200u 10 210u 10 211u 20 220u 20 221u 10)
Bprobe VLOAD 0 I = 1e-6 * V(probe_ua)

.control
.include ctl/trim.ctl

* Release the load at 1.4 V from the operating point, where the released state is
* the only one, then walk STORE down the staircase
setplot const
let trial = code_trim
.include ctl/setcode.ctl
alterparam s0 = 1.4
alterparam t1 = 100u
alterparam s1 = 1.4
alterparam t2 = 200u
alterparam s2 = 1.4
alterparam rsrc = 1e12
alterparam rstep = 1k
alterparam ic_store = 1.4
alterparam iload = 0
reset
tran 0.2u 220u 0 0.2u
let index = 0
while index lt 9
  let t_low = index * 25e-6 + 9.5e-6
  let t_high = index * 25e-6 + 19.5e-6
  meas tran store_low find v(store) at=$&t_low
  meas tran load_low find v(vload) at=$&t_low
  meas tran store_high find v(store) at=$&t_high
  meas tran load_high find v(vload) at=$&t_high
  let level = (store_low + store_high) / 2
  if load_high gt 0.9 * store_high
    let ron_10 = (store_low - load_low) / 10e-6
    let ron_20 = (store_high - load_high) / 20e-6
    echo header at $&level V: $&ron_10 Ohm at 10 uA, $&ron_20 Ohm at 20 uA
  else
    echo header at $&level V: off
  end
  let index = index + 1
end
destroy $curplot
alterparam rstep = 1e12

.include ctl/persist.ctl
.endc
