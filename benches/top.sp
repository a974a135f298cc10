* Whole macro from RF
.include wake.inc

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
.save v(rf) v(xdut.xrect.p1) v(xdut.xrect.n1) v(xdut.xrect.p2) v(xdut.xrect.n2) v(xdut.xrect.p3)
.save v(xdut.xrect.n3) v(xdut.xrect.p4) v(xdut.xrect.n4) v(xdut.xrect.p5)

.control
set narrow_trim
.include ctl/trim.ctl

* release level at the corner temperature on the 1 mV/us ramp
setplot const
let start_level = 0
let static_level = 0
let trial = code_trim
.include ctl/setcode.ctl
.include ctl/trial.ctl
reset
tran 0.2u 325u 0 0.2u
meas tran v_rise find v(store) when v(xdut.out)=v(xdut.hystb) rise=1
let const.start_level = v_rise
destroy $curplot

* Find the static release level on a ramp of 0.1 mV/us, where the divider's
* lag of about 3 us leaves under 0.5 mV. It starts 12 mV below the fast
* ramp's level, which is below the static one by more than that lag.
setplot const
let ramp_low = start_level - 0.012
let ramp_high = start_level + 0.003
alterparam s0 = $&ramp_low
alterparam t1 = 150u
alterparam s1 = $&ramp_high
alterparam t2 = 151u
alterparam s2 = $&ramp_high
alterparam ic_store = $&ramp_low
reset
tran 0.2u 150u 0 0.2u
let v_static = 0
meas tran v_static find v(store) when v(xdut.out)=v(xdut.hystb) rise=1
let const.static_level = v_static
destroy $curplot
setplot const
if static_level lt 0.1
  echo Error: no release on the slow ramp from $&ramp_low to $&ramp_high V
end
let v_static = static_level
print v_static
let start_level = static_level - 0.005

* Hold STORE at the start level through a stiff source, RF on, and set the
* source for the target peak at the pump input, from crests after the match's
* ring-up, which overshoots by up to 0.7 % in the first 0.5 us
alterparam s0 = $&start_level
alterparam s1 = $&start_level
alterparam s2 = $&start_level
alterparam rsrc = 10
alterparam ic_store = $&start_level
alterparam iload = 1u
let rf_low = 0.3465
let rf_high = 0.35
let rf_target = (rf_low + rf_high) / 2
let rf_amp = source_peak
let rf_amp_last = 0
let rf_peak_last = 0
let rf_slope = 1
let rf_demod = 0
let rf_cal_from = 0.6558e-6
let rf_cal_end = 0.8744e-6
let rf_fund = 0
let rf_trtol = 40
let rf_step = 1 / 915e6 / rf_points
.include ctl/rfcal.ctl

* Settle the ladder for 550 cycles there, then start every later run from
* its cycle-averaged levels. A ladder started at equal shares of STORE draws
* far more current than the settled one and moved the input peak by 15 %.
setplot const
let ladder = vector(9) * 0
reset
option trtol=$&rf_trtol
tran $&rf_step 0.6u 0 $&rf_step
let index = 0
foreach node xdut.xrect.p1 xdut.xrect.n1 xdut.xrect.p2 xdut.xrect.n2 xdut.xrect.p3 xdut.xrect.n3 xdut.xrect.p4 xdut.xrect.n4 xdut.xrect.p5
  meas tran node_level avg v($node) from=0.2721u to=0.6u
  let const.ladder[index] = node_level
  let index = index + 1
end
destroy $curplot
setplot const
let level = ladder[0]
alterparam lad0 = $&level
let level = ladder[1]
alterparam lad1 = $&level
let level = ladder[2]
alterparam lad2 = $&level
let level = ladder[3]
alterparam lad3 = $&level
let level = ladder[4]
alterparam lad4 = $&level
let level = ladder[5]
alterparam lad5 = $&level
let level = ladder[6]
alterparam lad6 = $&level
let level = ladder[7]
alterparam lad7 = $&level
let level = ladder[8]
alterparam lad8 = $&level

* Set the source again from the settled start, STORE now free on 1 nF
alterparam rsrc = 1e12
let rf_amp_last = 0
.include ctl/rfcal.ctl
if rf_in_window eq 0
  echo Error: the RF source was not set for 346.5 to 350 mV at the pump input
end

* RF off from the same start: the macro must not release
setplot const
alterparam rf_amp = 0
reset
option trtol=1
tran 0.2u 15u 0 0.2u
meas tran control_out max v(xdut.out)
let control_limit = 0.5 * v(store)[0]
if control_out gt control_limit
  echo Error: the comparator released with RF off, so the start lies above the static release level
end
destroy $curplot

* Whole circuit from the start state with the calibrated source
setplot const
alterparam rf_amp = $&rf_amp
reset
option trtol=$&rf_trtol

* Run until 10.2 us after OUT rises, or 50 us. The release comes 2 us in at
* fast_hot, 4 us in at typ and near 35 us in at slow_cold, where STORE rises
* at only 0.6 mV/us and the nanoamp comparator, settled 5 mV below its
* static level, needs about 18 mV of STORE above it on such a ramp. The
* run stops every 0.5 us, and the source is scaled by the error of the
* largest crest since the last stop, because the pump's input follows STORE (the
* crest drifted by 0.5 % over a run at fast_hot).
let t_next = 0.5e-6
let run_limit = 50e-6
let run_end = run_limit
stop when time > $&t_next
tran $&rf_step 50u 0 $&rf_step
let running = 1
while running gt 0
  let now = time[length(time) - 1]
  delete all
  let out_high = vecmax(v(xdut.out))
  if (run_end ge run_limit) and (out_high gt 0.5)
    let run_end = now + 10.2 * 1e-6
  end
  let margin = (run_end - now) * 1e12
  if margin lt 1
    let running = 0
  else
    let window_start = now - 0.5e-6
    let rf_wave = abs(v(rf)) * (time ge window_start)
    let rf_last = length(rf_wave) - 1
    let rf_before = rf_wave[0,rf_last - 2]
    let rf_middle = rf_wave[1,rf_last - 1]
    let rf_after = rf_wave[2,rf_last]
    let rf_crest = (rf_middle ge rf_before) * (rf_middle gt rf_after)
    let rf_curve = rf_before - 2 * rf_middle + rf_after - (1 - rf_crest)
    let rf_refined = rf_middle - rf_crest * (rf_before - rf_after) ^ 2 / (8 * rf_curve)
    let crest = vecmax(rf_refined)
    let amp_now = const.rf_amp * const.rf_target / crest
    let const.rf_amp = amp_now
    alter vrf_level dc = $&amp_now
    let t_next = now + 0.5e-6
    if t_next gt run_end
      let t_next = run_end
    end
    stop when time > $&t_next
    resume
  end
end
let source_peak_mv = 1e3 * const.rf_amp
print source_peak_mv
set wr_singlescale
set wr_vecnames
wrdata top.dat v(store) v(vload) v(xdut.out) v(xdut.hystb) v(rf)
destroy $curplot

* Return the ladder's start to its default, which the persistence check's
* runs from STORE = 0 expect
foreach name lad0 lad1 lad2 lad3 lad4 lad5 lad6 lad7 lad8
  alterparam $name = 0
end

.include ctl/persist.ctl
.endc
