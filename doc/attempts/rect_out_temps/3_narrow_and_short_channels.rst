rect_out at tt and 0 C, third attempt: narrow and short channels
================================================================

Design
   The design in the macro with other quasi-diode geometries for the first
   and second diodes of each stage: L from 0.13 to 0.5 um, finger widths
   from 10 um down to 0.2 um at 1.5 mm in all (the narrow-width effect
   lowers the threshold), widths of 0.7 to 2 mm a diode at 0.5 um fingers,
   and five coupling and two hold plates in place of four and three.
   Scratch copies of the schematic, with the drain and source areas and
   perimeters scaled for each finger width, not drawn.

Command
   ``signoff sim signoff/rect_core.toml rect --corner typ --at temp=0
   --schematic`` on scratch copies whose rect bench prints STORE at the end
   of its first settling at 9.15 MHz and stops (as in the second attempt),
   because a new geometry detunes the Q = 30 match and the whole bench then
   finds no pass at the target peak. Quasi-diode eta of the best geometry
   with the second well's resistor of the second attempt, as there.

Corner
   tt, 0 C, typical passives, 348.25 mV peak on the pump input, 1 uA load
   and the 1.4 V bench shunt.

Date
   2026-12-26, between 17:00 and 17:25 UTC.

Figure
   Best 1.1565 V, schematic, first settling: 0.5 um fingers and L = 0.2 um
   for both diodes, 1.5 mm first and 1.0 mm second diodes, against 1.0672 V
   for the design in the macro on the same bench. L alone moved the output by
   -23 to +8 mV, 1 um fingers gave 1.1195 V, and 0.3 and 0.2 um fingers with
   L = 0.2 um first and 0.25 um second 1.1512 and 1.1404 V; five coupling and
   two hold plates lost 57 mV. Both diodes at 0.5 um fingers and L = 0.2
   um with the second well two stages down through 1 and 3 MOhm read 87.35 and 88.37 % quasi-diode eta at
   ss and 70 C.

Source
   ``doc/runs.rst``, section "Rectifier at 0 and 70 C", and
   ``doc/design_notes.rst``, note "Second diodes too slow at tt and 0 C".
