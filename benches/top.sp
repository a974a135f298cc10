* Whole macro from RF
.include wake.inc
.param rf_points=20
.csparam source_peak = {match_source_peak}
.csparam rf_points = {rf_points}
.save v(rf) v(xdut.xrect.p1) v(xdut.xrect.n1) v(xdut.xrect.p2) v(xdut.xrect.n2) v(xdut.xrect.p3)
.save v(xdut.xrect.n3) v(xdut.xrect.p4) v(xdut.xrect.n4) v(xdut.xrect.p5) v(rf_i) v(rf_q)

.control
.include ctl/trim.ctl

* release level at the corner temperature on the 1 mV/us ramp
setplot const
let start_level = 0
let static_level = 0
let trial = code_trim
.include ctl/setcode.ctl
.include ctl/rise.ctl
reset
tran 0.2u 700u 0 0.2u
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
* source for the target peak at the pump input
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
let rf_demod = 1
let rf_fund = 0
let rf_step = 1 / 915e6 / rf_points
option trtol=7
.include ctl/rfcal.ctl

* Settle the ladder for 915 cycles there, then start every later run from
* its cycle-averaged levels. A ladder started at equal shares of STORE draws
* far more current than the settled one and moved the input peak by 15 %.
setplot const
let ladder = vector(9) * 0
reset
option trtol=7
tran $&rf_step 1u 0 $&rf_step
let index = 0
foreach node xdut.xrect.p1 xdut.xrect.n1 xdut.xrect.p2 xdut.xrect.n2 xdut.xrect.p3 xdut.xrect.n3 xdut.xrect.p4 xdut.xrect.n4 xdut.xrect.p5
  meas tran node_level avg v($node) from=0.6721u to=1u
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
if control_out gt 0.5 * v(store)[0]
  echo Error: the comparator released with RF off, so the start lies above the static release level
end
destroy $curplot

* Whole circuit from the start state, the source's loop holding the
* fundamental found in the calibration, and the peak checked in every
* microsecond
setplot const
let rf_peak_min = 1
let rf_peak_max = 0
alterparam rf_amp = $&rf_amp
alterparam agc_on = 1
alterparam agc_target = $&rf_fund
reset
option trtol=7
tran $&rf_step 15u 0 $&rf_step
let window = 0
while window lt 15
  let from = window * 1e-6 + 0.2186e-6
  let to = (window + 1) * 1e-6
  meas tran window_high max v(rf) from=$&from to=$&to
  meas tran window_low min v(rf) from=$&from to=$&to
  let window_peak = window_high
  if -window_low gt window_high
    let window_peak = -window_low
  end
  if window_peak lt const.rf_peak_min
    let const.rf_peak_min = window_peak
  end
  if window_peak gt const.rf_peak_max
    let const.rf_peak_max = window_peak
  end
  let window = window + 1
end
let rf_peak_min_mv = 1e3 * const.rf_peak_min
let rf_peak_max_mv = 1e3 * const.rf_peak_max
let source_peak_mv = 1e3 * const.rf_amp
print rf_peak_min_mv rf_peak_max_mv source_peak_mv
if (rf_peak_min_mv lt 346.5) or (rf_peak_max_mv gt 350)
  echo Error: the RF peak at the pump input left 346.5 to 350 mV during the run
end
set wr_singlescale
set wr_vecnames
wrdata top.dat v(store) v(vload) v(xdut.out) v(xdut.hystb)
destroy $curplot
alterparam agc_on = 0

.include ctl/persist.ctl
.endc
