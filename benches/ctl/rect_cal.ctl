* set the 915 MHz source for the target peak and resolve the pump input
* Short runs from the present start state, at the bench's RF step (rf_step)
* and truncation tolerance (rf_trtol), rescale rf_amp by the log-log slope
* (rfscale.ctl) until the peak lies in the window. The run that ends the search also gives
* the pump input's fundamental (rf_fund) and its second and third harmonics
* over its last 200 cycles: wave_amp holds the three amplitudes, and
* wave_phase the three phases in degrees against a fundamental that starts
* at zero, so that a source at another carrier can draw the same waveform.
setplot const
let rf_pass = 0
let rf_same = 1
let rf_peak = 0
let rf_in_window = 0
let wave_sin = vector(3) * 0
let wave_cos = vector(3) * 0
let wave_amp = vector(3) * 0
let wave_phase = vector(3) * 0
while rf_pass lt 6
  alterparam rf_amp = $&rf_amp
  reset
  option trtol=$&rf_trtol
  tran $&rf_step $&rf_cal_end 0 $&rf_step

  * Take each crest of |v(rf)| from a parabola through it and its neighbours
  let rf_wave = abs(v(rf)) * (time ge rf_cal_from)
  let rf_last = length(rf_wave) - 1
  let rf_before = rf_wave[0,rf_last - 2]
  let rf_middle = rf_wave[1,rf_last - 1]
  let rf_after = rf_wave[2,rf_last]
  let rf_crest = (rf_middle ge rf_before) * (rf_middle gt rf_after)
  let rf_curve = rf_before - 2 * rf_middle + rf_after - (1 - rf_crest)
  let rf_refined = rf_middle - rf_crest * (rf_before - rf_after) ^ 2 / (8 * rf_curve)
  let const.rf_peak = vecmax(rf_refined)

  * Resolve the first three harmonics on the same cycles
  let index = 0
  foreach order 1 2 3
    let wave_product = v(rf) * sin(2 * pi * $order * 915e6 * time)
    meas tran wave_mean avg wave_product from=$&rf_cal_from to=$&rf_cal_end
    let const.wave_sin[index] = 2 * wave_mean
    let wave_product = v(rf) * cos(2 * pi * $order * 915e6 * time)
    meas tran wave_mean avg wave_product from=$&rf_cal_from to=$&rf_cal_end
    let const.wave_cos[index] = 2 * wave_mean
    let index = index + 1
  end
  destroy $curplot
  setplot const
  echo calibration run $&rf_pass: source $&rf_amp V, RF peak $&rf_peak V
  if (rf_peak ge rf_low) and (rf_peak le rf_high)
    let rf_in_window = 1
    break
  end
  .include rfscale.ctl
  let rf_pass = rf_pass + 1
end
alterparam rf_amp = $&rf_amp

* Amplitudes, and phases against the fundamental's zero crossing
let wave_amp = sqrt(wave_sin ^ 2 + wave_cos ^ 2)
let wave_angle = ph(wave_sin + j(wave_cos))
let wave_phase[1] = 180 / pi * (wave_angle[1] - 2 * wave_angle[0])
let wave_phase[2] = 180 / pi * (wave_angle[2] - 3 * wave_angle[0])
let rf_fund = wave_amp[0]
let second_mv = 1e3 * wave_amp[1]
let second_deg = wave_phase[1]
let third_mv = 1e3 * wave_amp[2]
let third_deg = wave_phase[2]
let fund_mv = 1e3 * rf_fund
echo pump input: fundamental $&fund_mv mV, second harmonic $&second_mv mV at $&second_deg degrees, third $&third_mv mV at $&third_deg degrees
