rect_out at tt and 0 C, second attempt: second well two stages down through a resistor
======================================================================================

Design
   Each second well on the output of the stage two below (VSS for stages 1
   and 2), as in the second and third designs of rect_out, but through a
   resistor of 20 kOhm to 10 MOhm, so that the current of its forward-biased
   junctions raises the well at 70 C and cuts the bias there, and at 0 C,
   where those currents are some ten thousand times smaller, the well keeps
   its two stage steps. Also with an ideal 5 pF from the well to the
   cathode, and, as a bound, with the well on an ideal source at 1.3 to 1.7
   stage steps below the cathode, stiff or behind 0.5 and 2 MOhm. Scratch
   copies of the schematic, not drawn.

Command
   ``signoff sim signoff/rect_core.toml rect --corner typ --at temp=0
   --schematic`` on scratch copies whose rect bench prints STORE at the end
   of its first settling at 9.15 MHz (an ideal source of 348.25 mV peak on
   the pump input) and stops; on the design in the macro that figure is
   1.0672 V against the whole bench's 1.0689 V. Then ``signoff sim
   signoff/skov_harvest.toml qd --corner typ,slow_cold,fast_hot --at
   temp=0,70 -j 6`` with the same resistor in series with the well of each
   even position.

Corner
   tt, 0 C, typical passives, for rect_out; the three corners' processes and
   passives at 0 and 70 C for quasi-diode eta.

Date
   2026-12-26, between 17:00 and 17:25 UTC.

Figure
   rect_out at tt and 0 C: 1.2821 V with 40 kOhm, 1.2667 V with 1 MOhm,
   1.2541 V with 3 MOhm and 1.3387 V with 40 kOhm and 5 pF, schematic, first
   settling; with 10 MOhm the ladder did not settle. Worst quasi-diode eta of
   the ten positions, at ss and 70 C: 75.27 % with the well tied directly,
   77.52 % with 20 kOhm, 80.07 % with 40 kOhm, 83.24 % with 100 kOhm, 86.24 %
   with 300 kOhm, 88.38 % with 1 MOhm, 89.44 % with 3 MOhm and 89.91 % with
   10 MOhm, against 90 %. The resistor raises the well only by carrying the
   junctions' current, and that current leaves the cathode as reverse
   current: with 3 MOhm the well carried 72 nA at rest, the forward current
   at +100 mV fell to 2.84 uA, and the reverse current was 335 nA. Ideal ties
   at 1.3, 1.5 and 1.7 stage steps gave 1.1878, 1.2526 and 1.3282 V stiff,
   and at 1.5 steps 1.1215 V behind 0.5 MOhm, 1.1211 V behind 2 MOhm and
   1.1708 V behind 2 MOhm with 5 pF, because a well with a high-impedance tie
   follows P at RF through its source junction. The ladder holds no node
   between one and two stage steps below a cathode.

Source
   ``doc/runs.rst``, section "Rectifier at 0 and 70 C", and
   ``doc/design_notes.rst``, note "Second diodes too slow at tt and 0 C".
