* Rectifier bench, shared by rect and rect_low

.include board.inc
.include match.inc

* RF step: 160 points a cycle holds vout within 2 mV when halved at every
* corner (doc/runs.rst). At 40 points gear's damping in the Q = 30 match and
* in the diodes' conduction peaks made the slow_cold figure wrong by 0.3 V.
.param points=160
.csparam points={points}

* Start STORE at start_level and each ladder node at its share of it
.param level={start_level}
.param rf_amp={match_source_peak * peak_target / 0.35}
.param ic0={0.1 * level} ic1={0.2 * level} ic2={0.3 * level} ic3={0.4 * level}
.param ic4={0.5 * level} ic5={0.6 * level} ic6={0.7 * level} ic7={0.8 * level}
.param ic8={0.9 * level} ic9={level}
* The corner's vdd is the STORE level at which the other benches hold STORE,
* so at 350 mV peak (check_vdd=1) the pump must reach it at that corner,
* within the 10 mV of the bench shunt's knee where vdd is the shunt's 1.4 V.
* At 250 mV peak the specification asks for 1.2 V only (check_vdd=0).
.csparam corner_vdd={vdd}
.csparam check_vdd={check_vdd}
.csparam amp_start={rf_amp}
.csparam level_start={level}
.csparam max_passes={max_passes}

* Feed the core from 50 ohm through the match
.include rfsource.inc
Rsource rf_open rf_feed 50
Xmatch rf_feed rf 0 lmatch
Xdut rf store 0 rect_core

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
let rf_slope = 1
let rf_demod = 1
let rf_cal_from = 0.2186e-6
let rf_cal_end = 0.4372e-6
let rf_fund = 0
let rf_trtol = 7
let source_end = 0
let tau_us = 5
let late_last = -1
let lower = -1
let upper = 99
let drift_last = 0
let pass = 0
let accepted = 0
let source = 0
let peak = 0
let start = 0
let early = 0
let late = 0
let current = 0
let drift = 0
let profile = vector(9) * 0
let falling = 0
let idle = 0

* Set the source from the start state, then let the source's loop hold the
* fundamental found there, scaled to the target peak
let rf_step = 1 / 915e6 / points
.include ctl/rfcal.ctl
let agc_target = rf_fund * rf_target / rf_peak
alterparam agc_on = 1
alterparam agc_target = $&agc_target
reset

* Run passes of 1830 cycles. Each ends with two windows of 300 whole cycles,
* so the ripple drops out of the averages and their difference is the drift.
let segment = 1830 / 915e6
let t_early = segment - 600 / 915e6
let t_late = segment - 300 / 915e6
while pass lt max_passes
  let pass = pass + 1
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

  * Keep each ladder node's level, and count the nodes that ended more than
  * 0.5 mV below their start. A settled ladder restarted from its own cycle
  * averages ends up to 0.1 mV below them.
  let const.falling = 0
  let index = 0
  foreach node xdut.p1 xdut.n1 xdut.p2 xdut.n2 xdut.p3 xdut.n3 xdut.p4 xdut.n4 xdut.p5
    meas tran node_late avg v($node) from=$&t_late to=$&segment
    let const.profile[index] = node_late
    if node_late lt v($node)[0] - 0.5e-3
      let const.falling = const.falling + 1
      let node_fall_mv = 1e3 * (v($node)[0] - node_late)
      echo   $node fell by $&node_fall_mv mV
    end
    let index = index + 1
  end

  * Count the diodes that were never forward-biased in the last window. In a
  * pumping ladder every diode conducts once a cycle. Where a start above the
  * settled level has left the bottom of the ladder floating, its diodes stay
  * reverse-biased while the upper stages pump from it, and every node can
  * rise for tens of microseconds above the level that the pump can hold.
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
  echo pass $&pass: source $&source V, rf peak $&peak V, store $&start to $&late V, drift $&drift mV/us, $&falling ladder nodes ended below their start, $&idle diodes idle

  * Accept only an output at the right peak that has nearly stopped, from a
  * pass in which STORE and every ladder node ended above their starts and
  * every diode conducted. A
  * ladder that started below its settled level everywhere approaches it
  * from below, so the figure can only err low. The drift may read down to
  * -0.2 mV/us, the scatter of a settled output between passes. The match
  * rings up from rest at the start of a pass, so the nodes may dip first.
  let in_window = (peak ge rf_low) and (peak le rf_high)
  if in_window and (falling eq 0) and (idle eq 0) and (late gt start) and (drift gt -0.2) and (drift lt 1)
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
    let short_of_vdd = corner_vdd - vout
    if (check_vdd gt 0) and (short_of_vdd gt 0.01)
      echo Error: the pump settles at $&vout V, below the corner's STORE level of $&corner_vdd V
    end
    let accepted = 1
    break
  end

  * Learn STORE's settling time constant from two passes at nearly the same
  * peak. Where STORE moves faster than 5 mV/us, or rises faster than
  * 2 mV/us with the whole ladder, aim the next start at the level where the
  * drift would stop, at most 10 mV away, because the ladder's shape lags a
  * larger move. Slower, STORE sits on the bench
  * shunt's knee, where its drift is far from linear in the level, and the
  * next pass continues from this one's end. Either way the start lies
  * 0.5 mV below, and 1 mV lower again for each ladder node that fell, but a
  * ladder that rose everywhere simply continues. One percent of
  * peak moves the settled level by tens of millivolts, so passes whose peaks
  * differ more say nothing about the constant. While more than two nodes
  * fall, the ladder's shape is still settling and STORE's drift says little.
  let near_peak = abs(peak / rf_target - 1) lt 0.015
  let same_peak = 0
  if rf_peak_last gt 0
    let same_peak = abs(peak / rf_peak_last - 1) lt 0.003
  end
  if (late_last gt 0) and near_peak and same_peak and (abs(late - late_last) gt 0.001)
    let tau_now = 1e3 * (late - late_last) / (drift_last - drift)
    if (tau_now gt 1) and (tau_now lt 40)
      let tau_us = tau_now
    end
  end
  let margin = 0.0005 + 0.001 * falling
  if (drift gt 0) and (falling eq 0)
    let margin = 0
  end
  let level = late - margin
  let far = abs(drift) gt 5
  if (drift gt 2) and (falling eq 0)
    let far = 1
  end
  if near_peak and far
    let move = drift * tau_us / 1e3
    if move gt 0.01
      let move = 0.01
    end
    if move lt -0.01
      let move = -0.01
    end
    let level = late + move - margin
  end
  if falling gt 2
    let level = late - 0.001
  end

  * Bracket the settled level by passes at the target peak whose ladder has
  * nearly its shape, rising below it and falling above it, and halve the
  * bracket where the next start would reach the falling bound or lie far
  * below the rising one. Near the bench shunt's knee the
  * drift is far from linear in the level. A newer bound that crosses an
  * older one replaces it.
  if near_peak and (falling le 2) and (idle eq 0) and (drift gt 0) and (late gt lower)
    let lower = late
    if lower ge upper
      let upper = 99
    end
  end
  if near_peak and (falling le 2) and (idle eq 0) and (drift lt 0) and (late lt upper)
    let upper = late
    if upper le lower
      let lower = -1
    end
  end
  if (lower gt 0) and (upper lt 90) and (lower lt upper)
    if (level lt lower - 0.01) or (level ge upper)
      let level = (lower + upper) / 2
    end
  end
  if level gt late + 0.1
    let level = late + 0.1
  end
  if level lt late - 0.1
    let level = late - 0.1
  end
  * A floating ladder restarts 100 mV lower with every node at its share of
  * STORE, so that the pump approaches its level from below
  if idle gt 0
    let level = late - 0.1
  end
  if level gt 1.41
    let level = 1.41
  end
  if level lt 0.05
    let level = 0.05
  end
  echo next start $&level V, settled level bracketed by $&lower and $&upper V
  let late_last = -1
  if near_peak
    let late_last = late
    let drift_last = drift
  end

  * Correct the loop's target by the peak's error where it exceeds 0.3 %, and
  * start the next pass from the source amplitude at which this one ended.
  * Each correction moves the drive and so the settled level, and 0.3 % of
  * peak moves it by about 10 mV at slow_cold, so a drive that is close
  * enough is left alone.
  if abs(peak / rf_target - 1) gt 0.003
    let agc_target = agc_target * rf_target / peak
    alterparam agc_target = $&agc_target
  end
  let rf_amp = source_end

  * Scale the ladder's measured profile to the new start
  let scale = level / late
  let index = 0
  foreach name ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 ic8
    let ic = profile[index] * scale
    if idle gt 0
      let ic = level * (index + 1) / 10
    end
    alterparam $name = $&ic
    let index = index + 1
  end
  alterparam ic9 = $&level
  alterparam rf_amp = $&rf_amp
  reset
end

if accepted eq 0
  echo no settled output within the peak window after $&pass passes
end
.endc
