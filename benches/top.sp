* Whole macro from RF
.include wake.inc
.include ctl/top_state.inc

* Newton stalled on the release edge at slow_cold ('timestep too small') with the
* default gmin of 1 pS, as in the other benches that pass through release.
.option gmin=1e-11

* RF step: 30 points a cycle, held by a truncation tolerance loose enough that
* the step limit and not the error estimate sets the step. At 20 points the
* pump at slow_cold could not lift STORE the 5 mV to release. Halving the
* step moves none of top's figures (doc/runs.rst).
.param rf_points=30
.csparam source_peak = {match_source_peak}
.csparam rf_points = {rf_points}
.save v(rf) v(rf_level) v(xdut.xrect.p1) v(xdut.xrect.n1) v(xdut.xrect.p2) v(xdut.xrect.n2)
.save v(xdut.xrect.p3) v(xdut.xrect.n3) v(xdut.xrect.p4) v(xdut.xrect.n4) v(xdut.xrect.p5)

* Bench source on the pump input for the approach at a lower carrier. At
* 91.5 MHz the match is far from resonance, so this source sets the peak at
* the pump input itself, and the match hangs on it as a load. The pump follows
* its cycle-averaged diode laws there as long as its coupling capacitors droop
* little in a cycle. At 9.15 MHz they drooped a hundred times more than at the
* carrier, and at slow_cold the approach released 4.6 us late and STORE's
* final slope read -0.31 against -0.12 mV/us from a whole run at 915 MHz
* (doc/runs.rst).
.param low_amp=0 low_r=1e12 low_freq=91.5e6
.csparam low_freq = {low_freq}
Vlow_level low_level 0 dc {low_amp}
Blow low_open 0 V = V(low_level) * sin(2 * pi * {low_freq} * time)
Rlow low_open rf {low_r}

.control
.include ctl/trim.ctl

* release level at the corner temperature on the 1 mV/us ramp
setplot const
let start_level = 0
let static_level = 0
let trial = code_trim
.include ctl/setcode.ctl
.include ctl/trial.ctl
reset
tran 0.2u 330u 0 0.2u
meas tran v_rise find v(store) when v(xdut.out)=v(xdut.hystb) rise=1 td=18u
let const.start_level = v_rise
destroy $curplot

* Find the static release level on a ramp of 0.1 mV/us, where the divider's
* lag of about 3 us leaves under 0.5 mV. It starts 12 mV below the fast
* ramp's level, which is below the static one by more than that lag, and is
* reached from STORE = 0 in 30 us, so that the operating point is found
* directly.
setplot const
let ramp_low = start_level - 0.012
let ramp_high = start_level + 0.003
alterparam s0 = 0
alterparam t1 = 30u
alterparam s1 = $&ramp_low
alterparam t2 = 180u
alterparam s2 = $&ramp_high
alterparam ic_store = 0
reset
tran 0.2u 180u 0 0.2u
let v_static = 0
meas tran v_static find v(store) when v(xdut.out)=v(xdut.hystb) rise=1 td=18u
let const.static_level = v_static
destroy $curplot
setplot const
if static_level lt 0.1
  echo Error: no release on the slow ramp from $&ramp_low to $&ramp_high V
end
let v_static = static_level
print v_static
let start_level = static_level - 0.005

* Approach at a lower carrier. Each step of the whole macro costs the same
* at any carrier, nearly all of it in the wake path's transistors and
* resistors, and the whole run at 915 MHz took 793 to 2037 s. The approach
* from the start therefore runs at a tenth of the carrier from the bench
* source on the pump input, and the run at 915 MHz through the match takes
* over hand_lead before the release that the approach found, from its state
* there: every wake-path node and STORE at their levels and the ladder at its
* cycle-averaged levels. The release, the charge sharing and the 10.2 us after
* them run at the carrier through the match at the checked step, and the
* first microsecond of that run sets its source.
setplot const
let rf_low = 0.3465
let rf_high = 0.35
let rf_target = (rf_low + rf_high) / 2
let rf_trtol = 40
let rf_step = 1 / 915e6 / rf_points
let low_step = 1 / low_freq / rf_points
let hand_lead = 1.5e-6

* Start state: STORE from 0 V to the start level and held there, RF off,
* and every wake-path node taken at the end, where the wake path has settled.
* The runs from the start level begin from it. Their own operating point with
* the comparator's outputs set low failed gmin stepping at slow_cold, and
* after the source stepping that followed ngspice kept the gmin option's
* 10 pS from every node to ground for the whole run (doc/design_notes.rst),
* which moved the nanoamp wake path by millivolts.
alterparam s0 = 0
alterparam t1 = 40u
alterparam s1 = $&start_level
alterparam t2 = 41u
alterparam s2 = $&start_level
alterparam rsrc = 1k
alterparam ic_store = 0
alterparam iload = 1u
alterparam rf_amp = 0
reset
.include ctl/top_save.ctl
tran 0.2u 100u 0 0.2u
let hand_at = 99e-6
.include ctl/top_state.ctl
meas tran start_out find v(xdut.out) at=$&hand_at
if start_out gt 0.1 * start_level
  echo Error: OUT is high at the start level, $&start_out V
end
destroy $curplot
setplot const
alterparam handover = 1

* Settle the ladder for 550 cycles of the lower carrier with STORE held at
* the start level through a stiff source, then start the later runs from its
* cycle-averaged levels. A ladder started at equal shares of STORE draws far
* more current than the settled one.
alterparam s0 = $&start_level
alterparam s1 = $&start_level
alterparam s2 = $&start_level
alterparam rsrc = 10
alterparam ic_store = $&start_level
alterparam iload = 1u
alterparam rf_amp = 0
alterparam low_amp = $&rf_target
alterparam low_r = 1e-3
let settle_end = 550 / low_freq
let settle_from = 250 / low_freq
let ladder = vector(9) * 0
reset
option trtol=$&rf_trtol
tran $&low_step $&settle_end 0 $&low_step
let index = 0
foreach node xdut.xrect.p1 xdut.xrect.n1 xdut.xrect.p2 xdut.xrect.n2 xdut.xrect.p3 xdut.xrect.n3 xdut.xrect.p4 xdut.xrect.n4 xdut.xrect.p5
  meas tran node_level avg v($node) from=$&const.settle_from to=$&const.settle_end
  let const.ladder[index] = node_level
  let index = index + 1
end
destroy $curplot
setplot const
.include ctl/top_ladder.ctl

* RF off from the same start: the macro must not release
setplot const
alterparam rsrc = 1e12
alterparam low_amp = 0
alterparam low_r = 1e12
reset
option trtol=1
tran 0.2u 15u 0 0.2u
meas tran control_out max v(xdut.out)
let control_limit = 0.5 * v(store)[0]
if control_out gt control_limit
  echo Error: the comparator released with RF off, so the start lies above the static release level
end
destroy $curplot

* Approach from the start at the lower carrier, STORE free on 1 nF, until OUT
* rises or for 100 us, with every wake-path node saved for the handover
setplot const
let low_release = 0
let t_hand = 0
let handed = 1
alterparam low_amp = $&rf_target
alterparam low_r = 1e-3
reset
.include ctl/top_save.ctl
option trtol=$&rf_trtol
let approach_limit = 100e-6
stop when v(xdut.out) > 0.8
tran $&low_step $&approach_limit 0 $&low_step
delete all
let out_high = vecmax(v(xdut.out))
if out_high gt 0.8
  meas tran low_release_at when v(xdut.out)=v(xdut.hystb) rise=1
  let const.low_release = low_release_at
end
let const.t_hand = time[length(time) - 1]
if low_release gt 0
  let const.t_hand = low_release - hand_lead
end

* Hand over at t_hand, or start the carrier run from the start itself where
* the release comes within two cycles of the lower carrier after hand_lead
let hand_least = 2 / low_freq
if t_hand lt hand_least
  let const.handed = 0
  let const.t_hand = 0
end
let low_release_us = 1e6 * low_release
let hand_us = 1e6 * t_hand
echo approach: release at $&low_release_us us at the lower carrier (0 for none), carrier run from $&hand_us us
if handed gt 0

  * Take every wake-path node and STORE at t_hand, and the ladder averaged
  * over the five cycles before it
  let hand_at = t_hand
  .include ctl/top_state.ctl
  meas tran store_level find v(store) at=$&hand_at
  alterparam ic_store = $&store_level
  let average_from = t_hand - 5 / low_freq
  if average_from lt 0
    let average_from = 0
  end
  let index = 0
  foreach node xdut.xrect.p1 xdut.xrect.n1 xdut.xrect.p2 xdut.xrect.n2 xdut.xrect.p3 xdut.xrect.n3 xdut.xrect.p4 xdut.xrect.n4 xdut.xrect.p5
    meas tran node_level avg v($node) from=$&average_from to=$&hand_at
    let const.ladder[index] = node_level
    let index = index + 1
  end

  * Write the approach up to the handover
  let kept = floor(length(time) * mean(time lt t_hand) + 0.5) - 1
  foreach name store vload xdut.out xdut.hystb rf rf_level
    let $name = v($name)[0,kept]
  end
  let time = time[0,kept]
  set wr_singlescale
  set wr_vecnames
  unset appendwrite
  wrdata top.dat v(store) v(vload) v(xdut.out) v(xdut.hystb) v(rf) v(rf_level)
end
destroy $curplot
setplot const
.include ctl/top_ladder.ctl

* Whole circuit at 915 MHz through the match from the handover. The source
* starts at the match's own setting for the target peak and is set in the
* run, because a calibration run at the carrier would cost as much as the
* run itself.
setplot const
let rf_amp = source_peak * rf_target / 0.35
alterparam low_amp = 0
alterparam low_r = 1e12
alterparam rf_amp = $&rf_amp
reset
option trtol=$&rf_trtol

* Run until 10.2 us after OUT rises, or for 30 us, and for 10.2 us where the
* approach did not release. The run stops every 0.1 us for the first
* microsecond and every 0.25 us after it, and sets the source from the largest
* crest since the last stop, leaving out the first 50 ns while the match rings
* up. A crest counts only with both neighbours in the window: a first sample
* on a falling slope read as a crest, and its parabola put it 9 % high. The
* crest follows the source on a log-log line whose slope fell to 0.4
* at fast_hot, so the slope is learnt from the stops (0.5 to 1), and the ladder
* taken from a lower carrier moved the pump's input for about 3 us there. A
* stop when OUT rises sets the end. A stop time passes through six digits,
* and a stop already passed halted the run again at once with ever shorter
* steps until ngspice gave up, so the run ends within 10 ns of its end, and a
* count bounds the stops.
let t_next = 0.1e-6
let last_stop = 0.05e-6
let amp_last = 0
let crest_last = 0
let rf_slope = 1
let run_limit = 30e-6
let run_end = run_limit
if low_release eq 0
  let run_end = 10.2e-6
end
let extended = 0
let stops = 0
stop when time > $&t_next
stop when v(xdut.out) > 0.5
tran $&rf_step $&run_limit 0 $&rf_step
let running = 1
while running gt 0
  let now = time[length(time) - 1]
  delete all
  let out_high = vecmax(v(xdut.out))
  if (extended eq 0) and (out_high gt 0.5)
    let run_end = now + 10.2 * 1e-6
    let extended = 1
  end
  let margin = run_end - now
  if now ge run_limit - 10e-9
    let margin = 0
  end
  let stops = stops + 1
  if stops gt 400
    let margin = 0
  end
  if margin lt 10e-9
    let running = 0
  else
    let rf_wave = abs(v(rf))
    let rf_inside = time ge last_stop
    let rf_last = length(rf_wave) - 1
    let rf_before = rf_wave[0,rf_last - 2]
    let rf_middle = rf_wave[1,rf_last - 1]
    let rf_after = rf_wave[2,rf_last]
    let rf_crest = (rf_middle ge rf_before) * (rf_middle gt rf_after) * rf_inside[0,rf_last - 2]
    let rf_curve = rf_before - 2 * rf_middle + rf_after - (1 - rf_crest)
    let rf_refined = rf_middle - rf_crest * (rf_before - rf_after) ^ 2 / (8 * rf_curve)
    let crest = vecmax(rf_refined * rf_inside[1,rf_last - 1])
    if crest le 0
      echo Error: no RF crest at the pump input between $&last_stop and $&now s
      let crest = const.rf_target
    end
    let amp_now = const.rf_amp
    let amp_step = 0
    if amp_last gt 0
      let amp_step = abs(ln(amp_now / amp_last))
    end
    if amp_step gt 5e-3
      let rf_slope = ln(crest / crest_last) / ln(amp_now / amp_last)
    end
    if rf_slope lt 0.5
      let rf_slope = 0.5
    end
    if rf_slope gt 1
      let rf_slope = 1
    end
    let amp_last = amp_now
    let crest_last = crest
    let amp_now = amp_now * (const.rf_target / crest) ^ (1 / rf_slope)
    let const.rf_amp = amp_now
    alter vrf_level dc = $&amp_now
    let now_us = 1e6 * now
    let crest_mv = 1e3 * crest
    echo carrier run at $&now_us us: crest $&crest_mv mV, slope $&rf_slope, source set to $&amp_now V
    let last_stop = now
    let t_next = now + 0.25e-6
    if now lt 0.95e-6
      let t_next = now + 0.1e-6
    end
    if t_next gt run_end
      let t_next = run_end
    end
    stop when time > $&t_next
    if extended eq 0
      stop when v(xdut.out) > 0.5
    end
    resume
  end
end
let source_peak_mv = 1e3 * const.rf_amp
print source_peak_mv

* Write the run at the carrier after the approach, on one time scale
let time = time + t_hand
set wr_singlescale
if handed gt 0
  set appendwrite
  unset wr_vecnames
else
  unset appendwrite
  set wr_vecnames
end
wrdata top.dat v(store) v(vload) v(xdut.out) v(xdut.hystb) v(rf) v(rf_level)
unset appendwrite
destroy $curplot
setplot const
alterparam handover = 0

* Return the ladder's start to its default, which the persistence check's
* runs from STORE = 0 expect
foreach name lad0 lad1 lad2 lad3 lad4 lad5 lad6 lad7 lad8
  alterparam $name = 0
end

.include ctl/persist.ctl
.endc
