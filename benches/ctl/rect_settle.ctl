* settle the ladder at the carrier carrier_now from the start in ic0..ic9
* Rounds of five windows of 128 cycles at a quarter of the 915 MHz pass's
* points a cycle, with the pass's tolerances widened by the ratio of the
* carriers (at most the deck's 1e-4 and 1 uV), because the charge error of a
* step falls with the step's length. Once STORE's last three windows decay geometrically, every
* node jumps to the limit of that decay (Aitken), and the next round starts
* there. Each round restarts from the nodes' values at the end of the last
* whole cycle, where the source is back at its start phase, because a
* restart from cycle averages leaves a dip of about 1 mV on the bench
* shunt's knee that outlasts a round at 91.5 MHz. The ladder counts as
* settled when STORE moved by at most settle_limit over the last window;
* settled, round and profile (the nodes' values at the end) are left for
* the bench.
setplot const
alterparam settle_carrier = $&carrier_now
let settle_step = 4 / carrier_now / points
let settle_window = 128 / carrier_now
let settle_end = 5 * settle_window
let settle_reltol = pass_reltol * 915e6 / carrier_now
let settle_vntol = pass_vntol * 915e6 / carrier_now
if settle_reltol gt 1e-4
  let settle_reltol = 1e-4
end
if settle_vntol gt 1e-6
  let settle_vntol = 1e-6
end
let settled = 0
let round = 0
while round lt 8
  let round = round + 1
  reset
  option reltol=$&settle_reltol vntol=$&settle_vntol
  tran $&settle_step $&settle_end 0 $&settle_step
  let index = 0
  foreach node xdut.p1 xdut.n1 xdut.p2 xdut.n2 xdut.p3 xdut.n3 xdut.p4 xdut.n4 xdut.p5 store
    let window_from = 2 * settle_window
    let window_to = 3 * settle_window
    meas tran node_first avg v($node) from=$&window_from to=$&window_to
    let window_from = 3 * settle_window
    let window_to = 4 * settle_window
    meas tran node_second avg v($node) from=$&window_from to=$&window_to
    meas tran node_third avg v($node) from=$&window_to to=$&settle_end
    let node_wave = v($node)
    let node_last = length(node_wave) - 1
    let const.before[index] = node_first
    let const.previous[index] = node_second
    let const.latest[index] = node_third
    let const.profile[index] = node_wave[node_last]
    let index = index + 1
  end
  destroy $curplot
  setplot const
  let first_step = previous[9] - before[9]
  let last_step = latest[9] - previous[9]
  let settle_mv = 1e3 * latest[9]
  let step_mv = 1e3 * last_step
  echo settling round $&round at $&carrier_now Hz: store $&settle_mv mV, moved $&step_mv mV in the last window

  * Jump along a geometric decay, at most 5.7 times the last step
  let gain = 0
  if (first_step * last_step gt 0) and (abs(last_step) lt abs(first_step))
    let ratio = last_step / first_step
    if ratio gt 0.85
      let ratio = 0.85
    end
    let gain = ratio / (1 - ratio)
  end
  if abs(last_step) le settle_limit
    let settled = 1
    let gain = 0
  end
  let index = 0
  foreach name ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 ic8 ic9
    let ic = profile[index] + gain * (latest[index] - previous[index])
    alterparam $name = $&ic
    let index = index + 1
  end
  if settled gt 0
    break
  end
end
if settled eq 0
  echo Error: the ladder did not settle at $&carrier_now Hz within $&round rounds
end
