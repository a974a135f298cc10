* trim search at 35 C
* Rising ramps at 1 mV/us from 0.6 to 1.3 V find, bit by bit, the largest code
* that releases at or below 1.00 V, and the nearer of it and the next code is kept.
* force_code >= 0 skips the search. A bench that sets narrow_trim ramps each trial
* only through 0.85 to 1.15 V (trial.ctl), which places every code on the right side
* of the target and measures the two codes next to it.
setplot const
let nvref = 0
let vref35 = vector(2) * 0
.include vref35.ctl

setplot const
let target = 1.0
let vr_at = vector(16) * 0 + 9
let tried = vector(16) * 0
let code_trim = 0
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
      let trial_stop = 700u
      .include rise.ctl
      if $?narrow_trim
        let trial_stop = 325u
        .include trial.ctl
      end
      reset
      option temp=35
      tran 0.2u $&trial_stop 0 0.2u
      let trim_vr = 9
      meas tran trim_vr find v(store) when v(xdut.out)=v(xdut.hystb) rise=1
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
