* Rectifier bench, shared by rect and rect_low

.include board.inc
.include match.inc

* Start STORE at this level and each ladder node at its share of it
.param level={min(1.16*vdd,1.39)}
.param amp={match_source_peak * peak_target / 0.35}
.param ic0={0.1 * level} ic1={0.2 * level} ic2={0.3 * level} ic3={0.4 * level}
.param ic4={0.5 * level} ic5={0.6 * level} ic6={0.7 * level} ic7={0.8 * level}
.param ic8={0.9 * level} ic9={level}

* Feed the core from 50 ohm through the match
Vsource open 0 sin(0 {amp} 915meg)
Rsource open src 50
Xmatch src rf 0 lmatch
Xdut rf store 0 rect_core

* Load the core with 1 uA and the bench shunt through an ammeter
Vsense store load 0
Iload load 0 1u
Xshunt load 0 bench_shunt

.ic v(xdut.xs1.p)={ic0} v(xdut.n1)={ic1} v(xdut.xs2.p)={ic2} v(xdut.n2)={ic3}
+ v(xdut.xs3.p)={ic4} v(xdut.n3)={ic5} v(xdut.xs4.p)={ic6} v(xdut.n4)={ic7}
+ v(xdut.xs5.p)={ic8} v(store)={ic9}

.control
let target = (peak_low + peak_high) / 2
set peak_low = "$&peak_low"
set peak_high = "$&peak_high"
set target = "$&target"
set accepted = 0
set pass = 0
set lower = -1
set upper = 99
set previous_source = 0
set previous_peak = 0
set previous_end = 0
set slope = 1
save v(open) v(rf) v(store) v(xdut.xs1.p) v(xdut.n1) v(xdut.xs2.p) v(xdut.n2) v(xdut.xs3.p) v(xdut.n3) v(xdut.xs4.p) v(xdut.n4) v(xdut.xs5.p) i(vsense)

* Run segments of 1830 cycles at 40 points a cycle. Averages span whole
* cycles so that the ripple drops out.
repeat 14
  let pass = $pass + 1
  set pass = "$&pass"
  let segment = 1830 / 915e6
  let step = segment / 73200
  let t1 = segment - 400 / 915e6
  let t2 = segment - 200 / 915e6
  tran $&step $&segment 0 $&step

  * Measure the source, the pump input peak and STORE at the end
  meas tran source max v(open) from=$&t2 to=$&segment
  meas tran rf_high max v(rf) from=$&t2 to=$&segment
  meas tran rf_low min v(rf) from=$&t2 to=$&segment
  let peak = rf_high
  if -rf_low gt peak
    let peak = -rf_low
  end
  meas tran early avg v(store) from=$&t1 to=$&t2
  meas tran late avg v(store) from=$&t2 to=$&segment
  meas tran current avg i(vsense) from=$&t2 to=$&segment
  let start = v(store)[0]
  let drift = 1e3 * (late - early) / (200 / 915e6 * 1e6)
  echo pass $pass: source $&source V, rf peak $&peak V, store $&start to $&late V, drift $&drift mV/us

  * Accept only a rising output at the right peak that has nearly stopped
  let in_window = (peak ge $peak_low) and (peak le $peak_high)
  let rising = (late gt start) and (drift ge -0.02) and (drift lt 1)
  if in_window and rising
    let vout = late
    let iout_ua = 1e6 * current
    let pav_dbm = 10 * log10(source ^ 2 / (8 * 50) / 1e-3)
    let rf_peak_mv = 1e3 * peak
    echo vout = $&vout
    echo iout_ua = $&iout_ua
    echo pav_dbm = $&pav_dbm
    echo rf_peak_mv = $&rf_peak_mv
    echo drift_mv_us = $&drift
    set accepted = 1
    break
  end

  * Rescale the source on a log-log secant. The slope is taken only from
  * passes that ended within 20 mV of each other, because the pump's input
  * changes with its level.
  if $previous_source gt 0
    let ratio = source / $previous_source
    if (abs(ln(ratio)) gt 2e-3) and (abs(late - $previous_end) lt 0.02)
      let slope = ln(peak / $previous_peak) / ln(ratio)
      if slope lt 0.3
        let slope = 0.3
      end
      if slope gt 1.2
        let slope = 1.2
      end
      set slope = "$&slope"
    end
  end
  let amp_next = source * ($target / peak) ^ (1 / $slope)
  set previous_source = "$&source"
  set previous_peak = "$&peak"
  set previous_end = "$&late"

  * Bracket the settled level by passes at the right peak that kept one
  * direction throughout
  if in_window and (late gt start) and (drift ge 0) and (late gt $lower)
    set lower = "$&late"
  end
  if in_window and (late lt start) and (drift le 0) and (late lt $upper)
    set upper = "$&late"
  end
  if $lower ge $upper
    set lower = -1
  end

  * Aim the next start below the estimate, inside the bracket. A rising
  * pass resumes where it ended; elsewhere a 20 us settling constant
  * turns the drift into a step.
  let guess = late - 0.01
  if (late gt start) and (drift gt 0)
    let guess = late
  end
  if (drift ge 5) or (drift le -1)
    let guess = late + 0.02 * drift
  end
  if guess gt late + 0.15
    let guess = late + 0.15
  end
  if guess lt late - 0.15
    let guess = late - 0.15
  end
  if (guess ge $upper) or (guess le $lower)
    if ($upper lt 90) and ($lower gt 0)
      let guess = ($lower + $upper) / 2
    end
  end
  let level = guess
  if level lt 0.02
    let level = 0.02
  end

  * Scale the ladder's measured profile to the new start
  meas tran node0 avg v(xdut.xs1.p) from=$&t2 to=$&segment
  meas tran node1 avg v(xdut.n1) from=$&t2 to=$&segment
  meas tran node2 avg v(xdut.xs2.p) from=$&t2 to=$&segment
  meas tran node3 avg v(xdut.n2) from=$&t2 to=$&segment
  meas tran node4 avg v(xdut.xs3.p) from=$&t2 to=$&segment
  meas tran node5 avg v(xdut.n3) from=$&t2 to=$&segment
  meas tran node6 avg v(xdut.xs4.p) from=$&t2 to=$&segment
  meas tran node7 avg v(xdut.n4) from=$&t2 to=$&segment
  meas tran node8 avg v(xdut.xs5.p) from=$&t2 to=$&segment
  let scale = level / late
  let ic = node0 * scale
  alterparam ic0 = $&ic
  let ic = node1 * scale
  alterparam ic1 = $&ic
  let ic = node2 * scale
  alterparam ic2 = $&ic
  let ic = node3 * scale
  alterparam ic3 = $&ic
  let ic = node4 * scale
  alterparam ic4 = $&ic
  let ic = node5 * scale
  alterparam ic5 = $&ic
  let ic = node6 * scale
  alterparam ic6 = $&ic
  let ic = node7 * scale
  alterparam ic7 = $&ic
  let ic = node8 * scale
  alterparam ic8 = $&ic
  alterparam ic9 = $&level
  alterparam amp = $&amp_next
  reset
end

if $accepted eq 0
  echo no settled output within the peak window after $pass passes
end
.endc
