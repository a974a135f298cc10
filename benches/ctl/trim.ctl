* trim search at 35 C
* Rising ramps at 1 mV/us from 0.85 to 1.15 V (trial.ctl) find, bit by bit, the largest
* code that releases at or below 1.00 V, and the nearer of it and the next code is kept.
* force_code >= 0 skips the search. Each trial stops once OUT has risen, and only the two
* codes next to the target need their level, so a code outside the window is only placed
* on its side of the target.
setplot const
let nvref = 0
let vref35 = vector(2) * 0
.include vref35.ctl

setplot const
let target = 1.0
let vr_at = vector(16) * 0 + 9
let tried = vector(16) * 0
let code_trim = 0
let trim_release = 9
let phase = 0
if force_code >= 0
  let code_trim = force_code
  let phase = 6
end
while phase < 6
  setplot const
  let trial = -1
  if phase < 4
    let trial = code_trim + 8 / (2 ^ phase)
  end
  if phase = 4
    let trial = code_trim
  end
  if phase = 5
    if code_trim < 15
      let trial = code_trim + 1
    end
  end
  if trial >= 0
    if tried[trial] = 0
      .include setcode.ctl
      .include trial.ctl
      reset
      option temp=35
      * 18 us in, STORE has passed 0.5 V and READY has released the comparator's hold
      stop when v(xdut.out) > 0.6
      tran 0.2u 330u 0 0.2u
      let trim_vr = 9
      meas tran trim_vr find v(store) when v(xdut.out)=v(xdut.hystb) rise=1 td=18u
      delete all
      let const.vr_at[const.trial] = trim_vr
      let const.tried[const.trial] = 1
      destroy $curplot
      setplot const
    end
    if phase < 4
      if vr_at[trial] <= target
        let code_trim = trial
      end
    end
  end
  let phase = phase + 1
end
setplot const
if force_code < 0
  if code_trim < 15
    if abs(vr_at[code_trim + 1] - target) < abs(vr_at[code_trim] - target)
      let code_trim = code_trim + 1
    end
  end
end
print code_trim
if force_code < 0
  let trim_release = vr_at[code_trim]
  print trim_release
end
