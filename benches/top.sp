* Whole macro from RF
.include wake.inc
.csparam source_peak = {match_source_peak}
.save v(rf)

.control
.include ctl/trim.ctl

* release level at the corner temperature, as in thr
setplot const
let start_level = 0
let trial = code_trim
.include ctl/setcode.ctl
.include ctl/rise.ctl
reset
tran 0.2u 700u 0 0.2u
meas tran v_rise find v(store) when v(xdut.out)=v(xdut.hystb) rise=1
let const.start_level = v_rise - 0.005
destroy $curplot

* Set the RF source for 350 mV peak at the pump input over a short run from the
* start state. The peak then follows the pump's input impedance as STORE moves.
* The RF step already resolves the release edge, so the RF runs go back to
* ngspice's default truncation tolerance.
setplot const
let amp = source_peak
let peak_now = 0
let peak_last = 0
let amp_last = 0
alterparam s0 = $&start_level
alterparam s1 = $&start_level
alterparam s2 = $&start_level
alterparam rsrc = 1e12
alterparam ic_store = $&start_level
let pass = 0
while pass < 6
  setplot const
  alterparam rf_amp = $&amp
  reset
  option trtol=7
  tran 27.3p 0.44u 0 27.3p
  meas tran rf_high max v(rf) from=0.22u to=0.44u
  meas tran rf_low min v(rf) from=0.22u to=0.44u
  let const.peak_now = 500 * (rf_high - rf_low)
  destroy $curplot
  setplot const
  echo calibration pass $&pass: source $&amp V, RF peak $&peak_now mV
  if (peak_now ge 346.5) and (peak_now le 350)
    break
  end
  let slope = 1
  if pass > 0
    let slope = log10(peak_now / peak_last) / log10(amp / amp_last)
  end
  if slope lt 0.2
    let slope = 0.2
  end
  if slope gt 2
    let slope = 2
  end
  let amp_last = amp
  let peak_last = peak_now
  let amp = amp * (348.25 / peak_now) ^ (1 / slope)
  let pass = pass + 1
end

* whole circuit from the start state
setplot const
alterparam rf_amp = $&amp
reset
option trtol=7
tran 27.3p 15u 0 27.3p
meas tran rf_high max v(rf) from=0.22u to=0.44u
meas tran rf_low min v(rf) from=0.22u to=0.44u
meas tran rf_end_high max v(rf) from=14u to=15u
meas tran rf_end_low min v(rf) from=14u to=15u
let rf_peak_mv = 500 * (rf_high - rf_low)
let rf_peak_end_mv = 500 * (rf_end_high - rf_end_low)
let source_peak_mv = 1e3 * const.amp
print rf_peak_mv rf_peak_end_mv source_peak_mv
if (rf_peak_mv lt 346.5) or (rf_peak_mv gt 350)
  echo Error: the RF peak at the pump input is outside 346.5 to 350 mV at the start of the run
end
set wr_singlescale
set wr_vecnames
wrdata top.dat v(store) v(vload) v(xdut.out) v(xdut.hystb)
destroy $curplot

.include ctl/persist.ctl
.endc
