* set the RF source for the target peak from the present start state
* Short runs at the bench's RF step (rf_step) and truncation tolerance
* (rf_trtol), set again after each reset, which would take the netlist's own,
* so that they step as the bench's RF runs do. The peak is the largest
* excursion of the pump input from rf_cal_from to the end of the run at
* rf_cal_end, once the match has rung up. rf_amp, rf_target, rf_low, rf_high
* and both times are set by the bench. Where the bench demodulates the pump
* input (rf_demod = 1), the fundamental over the same cycles is kept in
* rf_fund.
setplot const
let rf_pass = 0
let rf_same = 1
let rf_peak = 0
let rf_in_window = 0
while rf_pass lt 6
  alterparam rf_amp = $&rf_amp
  reset
  option trtol=$&rf_trtol
  tran $&rf_step $&rf_cal_end 0 $&rf_step

  * Take each crest of |v(rf)| in the last 200 cycles from a parabola through
  * it and its neighbours: the largest sample of a sine at 20 points a cycle
  * lies up to 1.2 % below its crest, the parabola's vertex within 0.02 %.
  let rf_wave = abs(v(rf)) * (time ge rf_cal_from)
  let rf_last = length(rf_wave) - 1
  let rf_before = rf_wave[0,rf_last - 2]
  let rf_middle = rf_wave[1,rf_last - 1]
  let rf_after = rf_wave[2,rf_last]
  let rf_crest = (rf_middle ge rf_before) * (rf_middle gt rf_after)
  let rf_curve = rf_before - 2 * rf_middle + rf_after - (1 - rf_crest)
  let rf_refined = rf_middle - rf_crest * (rf_before - rf_after) ^ 2 / (8 * rf_curve)
  let const.rf_peak = vecmax(rf_refined)
  if rf_demod gt 0
    meas tran rf_cal_i avg v(rf_i) from=$&rf_cal_from to=$&rf_cal_end
    meas tran rf_cal_q avg v(rf_q) from=$&rf_cal_from to=$&rf_cal_end
    let const.rf_fund = sqrt(rf_cal_i ^ 2 + rf_cal_q ^ 2)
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
