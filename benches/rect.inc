* Rectifier bench, shared by rect and rect_low

.include board.inc
.include match.inc
.include wells.inc

* RF step: 160 points a cycle holds vout within 2 mV when halved at every
* corner (doc/runs.rst). At 40 points gear's damping in the Q = 30 match and
* in the diodes' conduction peaks made the slow_cold figure wrong by 0.3 V.
.param points=160
.csparam points={points}

* Settle the ladder quasi-statically at a hundredth of the carrier, where its
* time constant of up to 50 us costs a few hundred cycles. The pump follows
* the cycle-averaged diode laws there (doc/runs.rst), and the match, which
* does not resonate there, is bypassed by a source on the pump input that
* draws the match's waveform.
.param settle_carrier=9.15e6
.csparam settle_carrier={settle_carrier}
.param settle_peak={peak_target} settle_r=1m
.param settle_amp2=0 settle_phase2=0 settle_amp3=0 settle_phase3=0

* Length of the 915 MHz pass, and a shift of its start at STORE, both
* changed only by the recorded long runs
.param pass_cycles=1830 pass_shift=0
.csparam pass_cycles={pass_cycles} pass_shift={pass_shift}

* Newton tolerances of the 915 MHz pass. The extracted diodes give Newton no
* current to check, only node voltages, and on a node with 30 pF a voltage
* error of 1 uV in a 6.8 ps step is a current error of 4 uA against the
* ladder's microamp. At the deck's 1e-4 and 1 uV the pass pumped P1 up by
* 45 mV/us at slow_cold, and at 1e-5 and 1 uV rect_low's STORE fell by
* 1.2 mV/us at typ, where an ideal source with the same waveform on the pump
* input holds it (doc/design_notes.rst).
.param pass_reltol=1e-6 pass_vntol=1e-10
.csparam pass_reltol={pass_reltol} pass_vntol={pass_vntol}

* Start STORE and every ladder node at rest
.param ic0=0 ic1=0 ic2=0 ic3=0 ic4=0 ic5=0 ic6=0 ic7=0 ic8=0 ic9=0
.param rf_amp=0
* The corner's vdd is the STORE level at which the other benches hold STORE,
* so at 350 mV peak (check_vdd=1) the bench prints how far the output lies
* above it, which the row rect_vdd holds within the 10 mV of the bench
* shunt's knee where vdd is the shunt's 1.4 V. At 250 mV peak the
* specification asks for 1.2 V only (check_vdd=0).
.csparam corner_vdd={vdd}
.csparam check_vdd={check_vdd}
.csparam amp_start={match_source_peak * peak_target / 0.35}
.csparam max_passes={max_passes}

* Feed the core from 50 ohm through the match, or from the settling source
.include rfsource.inc
Rsource rf_open rf_feed 50
Xmatch rf_feed rf 0 lmatch
Vsettle settle 0 dc 0 sin(0 {settle_peak} {settle_carrier})
Vsettle2 settle2 settle dc 0 sin(0 {settle_amp2} {2 * settle_carrier} 0 0 {settle_phase2})
Vsettle3 settle3 settle2 dc 0 sin(0 {settle_amp3} {3 * settle_carrier} 0 0 {settle_phase3})
Rsettle settle3 rf {settle_r}
Xdut rf store 0 rect_core

* Tie each pump well that sits on a ladder node to the substrate. The well
* of stage 1's second diode sits on VSS and sees no bias.
Xwell_p1 xdut.p1 0 well_junction
Xwell_p2 xdut.p2 0 well_junction
Xwell_p3 xdut.p3 0 well_junction
Xwell_p4 xdut.p4 0 well_junction
Xwell_p5 xdut.p5 0 well_junction
Xwell_n1 xdut.n1 0 well_junction
Xwell_n2 xdut.n2 0 well_junction
Xwell_n3 xdut.n3 0 well_junction
Xwell_n4 xdut.n4 0 well_junction

* Load the core with 1 uA and the bench shunt through an ammeter. The board's
* 1 nF is left off, so that the ladder alone sets how fast STORE settles.
Vsense store load 0
Iload load 0 1u
Xshunt load 0 bench_shunt

.ic v(xdut.p1)={ic0} v(xdut.n1)={ic1} v(xdut.p2)={ic2} v(xdut.n2)={ic3}
+ v(xdut.p3)={ic4} v(xdut.n3)={ic5} v(xdut.p4)={ic6} v(xdut.n4)={ic7}
+ v(xdut.p5)={ic8} v(store)={ic9}

.control
save v(rf_open) v(rf_level) v(rf_i) v(rf_q) v(rf) v(store) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3) v(xdut.p4) v(xdut.n4) v(xdut.p5) i(vsense)

* search state
setplot const
let rf_target = (rf_low + rf_high) / 2
let rf_amp = amp_start
let rf_amp_last = 0
let rf_peak_last = 0
* The peak rises about 0.8 times as fast as the source, whose growing drive
* the pump's input loads harder
let rf_slope = 0.8
let rf_cal_from = 0.2186e-6
let rf_cal_end = 0.4372e-6
let rf_fund = 0
let rf_trtol = 7
let source_end = 0
let agc_target = 0
let pass_amp = 0
let settled = 0
let carrier_now = 0
let pass = 0
let accepted = 0
let source = 0
let peak = 0
let start = 0
let early = 0
let late = 0
let current = 0
let drift = 0
let drift_last = 0
let profile = vector(10) * 0
let previous = vector(10) * 0
let before = vector(10) * 0
let latest = vector(10) * 0
let idle = 0

* Settle at the low carrier from rest, at the target peak, with the 915 MHz
* source and its demodulators off
alterparam demod_on = 0
let carrier_now = settle_carrier
let settle_limit = 0.1e-3
.include ctl/rect_settle.ctl

* Calibrate the 915 MHz source through the match from the settled ladder.
* The loop then holds the fundamental that puts the peak on target.
let rf_step = 1 / 915e6 / points
if settled gt 0
  let index = 0
  foreach name ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 ic8 ic9
    let ic = profile[index]
    alterparam $name = $&ic
    let index = index + 1
  end
  alterparam settle_peak = 0
  alterparam settle_r = 1e12
  alterparam demod_on = 1
  .include ctl/rect_cal.ctl
  let agc_target = rf_fund * rf_target / rf_peak
  let pass_amp = rf_amp
end

* Settle again on the waveform that the match gives the pump input, its
* fundamental and two harmonics scaled to the target peak, and then at ten
* times the carrier, where the ripple that the diodes' currents put on the
* ladder at fast_hot no longer lowers the output (doc/runs.rst). At slow_cold
* the 2.9 mV of second harmonic alone moves STORE by millivolts. The second
* stage only removes the ripple error, which settles within microseconds
* where it is large, so it stops once STORE drifts by less than 0.2 mV/us.
if settled gt 0
  alterparam rf_amp = 0
  alterparam demod_on = 0
  alterparam settle_r = 1m
  let first_amp = agc_target
  let second_amp = wave_amp[1] * rf_target / rf_peak
  let third_amp = wave_amp[2] * rf_target / rf_peak
  alterparam settle_peak = $&first_amp
  alterparam settle_amp2 = $&second_amp
  alterparam settle_amp3 = $&third_amp
  alterparam settle_phase2 = $&second_deg
  alterparam settle_phase3 = $&third_deg
  let carrier_now = settle_carrier
  .include ctl/rect_settle.ctl
end
if settled gt 0
  let carrier_now = 10 * settle_carrier
  let settle_limit = 0.28e-3
  .include ctl/rect_settle.ctl
end

* Start the 915 MHz pass through the match from the last window's cycle
* averages, which hold none of the low carrier's ripple (7 mV on STORE at
* fast_hot). The start is set by .ic without uic: the kit's cap_cmim has an
* internal node that uic would start at 0 V, which collapses the ladder.
let scale = 1
if pass_shift ne 0
  let scale = (latest[9] + pass_shift) / latest[9]
end
let index = 0
foreach name ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 ic8 ic9
  let ic = latest[index] * scale
  alterparam $name = $&ic
  let index = index + 1
end
alterparam settle_peak = 0
alterparam settle_amp2 = 0
alterparam settle_amp3 = 0
alterparam settle_r = 1e12
alterparam demod_on = 1
alterparam rf_amp = $&pass_amp
alterparam agc_on = 1
alterparam agc_target = $&agc_target

* Each pass ends with two windows of 300 whole cycles, so the ripple drops
* out of the averages and their difference is the drift
let segment = pass_cycles / 915e6
let t_early = segment - 600 / 915e6
let t_late = segment - 300 / 915e6
let trace = 1830 / 915e6
while (pass lt max_passes) and (settled gt 0)
  let pass = pass + 1
  reset
  option reltol=$&pass_reltol vntol=$&pass_vntol
  tran $&rf_step $&segment 0 $&rf_step

  * Measure the source, the pump input peak, STORE and the ladder
  meas tran source_now max v(rf_open) from=$&t_late to=$&segment
  meas tran level_end find v(rf_level) at=$&segment
  meas tran pass_high max v(rf) from=$&t_late to=$&segment
  meas tran pass_low min v(rf) from=$&t_late to=$&segment
  meas tran early_now avg v(store) from=$&t_early to=$&t_late
  meas tran late_now avg v(store) from=$&t_late to=$&segment
  meas tran current_now avg i(vsense) from=$&t_late to=$&segment
  let const.source = source_now
  let const.source_end = level_end
  let const.peak = pass_high
  if -pass_low gt pass_high
    let const.peak = -pass_low
  end
  let const.start = v(store)[0]
  let const.early = early_now
  let const.late = late_now
  let const.current = current_now
  let const.drift = 1e3 * (late_now - early_now) / (300 / 915e6 * 1e6)

  * Trace STORE every 2 us of a long pass
  let trace_from = 0
  while trace_from + trace le segment + 1e-12
    let trace_to = trace_from + trace
    meas tran trace_level avg v(store) from=$&trace_from to=$&trace_to
    let trace_us = 1e6 * trace_to
    echo   store $&trace_level V over the 2 us to $&trace_us us
    let trace_from = trace_to
  end

  * Keep each ladder node's level for the next pass
  let index = 0
  foreach node xdut.p1 xdut.n1 xdut.p2 xdut.n2 xdut.p3 xdut.n3 xdut.p4 xdut.n4 xdut.p5 store
    meas tran node_late avg v($node) from=$&t_late to=$&segment
    let const.profile[index] = node_late
    let index = index + 1
  end

  * Count the diodes that were never forward-biased in the last window. In a
  * pumping ladder every diode conducts once a cycle. Where the bottom of the
  * ladder floats, its diodes stay reverse-biased while the upper stages pump
  * from it, and every node can rise for tens of microseconds above the level
  * that the pump can hold.
  let const.idle = 0
  let fwd1 = -v(xdut.p1)
  let fwd2 = v(xdut.p1) - v(xdut.n1)
  let fwd3 = v(xdut.n1) - v(xdut.p2)
  let fwd4 = v(xdut.p2) - v(xdut.n2)
  let fwd5 = v(xdut.n2) - v(xdut.p3)
  let fwd6 = v(xdut.p3) - v(xdut.n3)
  let fwd7 = v(xdut.n3) - v(xdut.p4)
  let fwd8 = v(xdut.p4) - v(xdut.n4)
  let fwd9 = v(xdut.n4) - v(xdut.p5)
  let fwd10 = v(xdut.p5) - v(store)
  foreach diode fwd1 fwd2 fwd3 fwd4 fwd5 fwd6 fwd7 fwd8 fwd9 fwd10
    meas tran forward_peak max $diode from=$&t_late to=$&segment
    if forward_peak le 0
      let const.idle = const.idle + 1
      echo   diode $diode peaked at $&forward_peak V, never forward-biased
    end
  end
  destroy $curplot
  setplot const
  echo pass $&pass: source $&source V, rf peak $&peak V, store $&start to $&late V, drift $&drift mV/us, $&idle diodes idle

  * Accept an output at the right peak that has nearly stopped, from a pass
  * in which every diode conducted
  let in_window = (peak ge rf_low) and (peak le rf_high)
  if in_window and (idle eq 0) and (abs(drift) lt 1)
    let vout = late
    let iout_ua = 1e6 * current
    let pav_dbm = 10 * log10(source ^ 2 / (8 * 50) / 1e-3)
    let rf_peak_mv = 1e3 * peak
    echo vout = $&vout
    echo iout_ua = $&iout_ua
    echo pav_dbm = $&pav_dbm
    echo rf_peak_mv = $&rf_peak_mv
    echo drift_mv_us = $&drift
    echo passes = $&pass
    if check_vdd gt 0
      let vdd_margin_mv = 1e3 * (vout - corner_vdd)
      echo vdd_margin_mv = $&vdd_margin_mv
    end
    let accepted = 1
    break
  end

  * Continue from this pass's end, and once two passes drifted the same way,
  * the second at most 0.85 times as fast, jump every node along that
  * geometric decay, as the settling rounds do. A drift that repeats from
  * pass to pass says nothing about where the decay ends. Correct the loop's
  * target by the peak's error where it exceeds 0.3 %, which moves the
  * settled level by about 10 mV at slow_cold, and start from the source
  * amplitude at which this pass ended.
  let gain = 0
  if (pass gt 1) and (drift * drift_last gt 0)
    let ratio = drift / drift_last
    if ratio le 0.85
      let gain = ratio / (1 - ratio)
    end
  end
  if abs(peak / rf_target - 1) gt 0.003
    let agc_target = agc_target * rf_target / peak
    alterparam agc_target = $&agc_target
    let gain = 0
  end
  let index = 0
  foreach name ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 ic8 ic9
    let ic = profile[index] + gain * (profile[index] - previous[index])
    alterparam $name = $&ic
    let index = index + 1
  end
  let previous = profile
  let drift_last = drift
  alterparam rf_amp = $&source_end
end

if accepted eq 0
  echo no settled output within the peak window after $&pass passes
end
.endc
