* set the RF source for the target peak from the present start state
* Short runs of 400 cycles at the bench's RF step (rf_step). The runs set
* ngspice's default truncation tolerance after each reset, which would take
* the netlist's own, so that they step as the bench's RF runs do. The peak is
* the larger excursion of the pump input over the last 200 cycles, once the
* match has rung up. rf_amp, rf_target, rf_low and rf_high are set by the
* bench. Where the bench demodulates the pump input (rf_demod = 1), the
* fundamental over the same cycles is kept in rf_fund.
setplot const
let rf_pass = 0
let rf_same = 1
let rf_peak = 0
let rf_in_window = 0
while rf_pass lt 6
  alterparam rf_amp = $&rf_amp
  reset
  option trtol=7
  tran $&rf_step 0.4372u 0 $&rf_step
  meas tran rf_cal_high max v(rf) from=0.2186u to=0.4372u
  meas tran rf_cal_low min v(rf) from=0.2186u to=0.4372u
  if rf_demod gt 0
    meas tran rf_cal_i avg v(rf_i) from=0.2186u to=0.4372u
    meas tran rf_cal_q avg v(rf_q) from=0.2186u to=0.4372u
    let const.rf_fund = sqrt(rf_cal_i ^ 2 + rf_cal_q ^ 2)
  end
  let const.rf_peak = rf_cal_high
  if -rf_cal_low gt rf_cal_high
    let const.rf_peak = -rf_cal_low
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
