* rescale the RF source towards the target peak
* The peak follows the source on a log-log line whose slope is below one,
* because the pump's input loads the match harder as the drive grows. The
* slope is updated only between runs from the same pump state (rf_same = 1).
setplot const
if (rf_amp_last gt 0) and (rf_same gt 0)
  if abs(ln(rf_amp / rf_amp_last)) gt 2e-3
    let rf_slope = ln(rf_peak / rf_peak_last) / ln(rf_amp / rf_amp_last)
  end
end
if rf_slope lt 0.2
  let rf_slope = 0.2
end
if rf_slope gt 1.5
  let rf_slope = 1.5
end
let rf_amp_last = rf_amp
let rf_peak_last = rf_peak
let rf_amp = rf_amp * (rf_target / rf_peak) ^ (1 / rf_slope)
