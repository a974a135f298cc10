rect_out at tt and 0 C, first attempt: wider quasi-diodes
=========================================================

Design
   The design in the macro (every first well on its cathode P, every second
   well on the stage's input) with each stage's second quasi-diode repeated
   two and three times in parallel, each copy on the same well node, and
   with both diodes of each stage repeated twice. Scratch copies of the
   schematic, not drawn.

Command
   ``signoff sim signoff/rect_core.toml rect --corner typ --at temp=0
   --schematic`` on each scratch copy, the rect bench unchanged (the match
   fitted for the drawn core, the well junctions on the nine ladder wells).

Corner
   tt, 0 C, typical passives, 350 mV peak at the pump input, 1 uA load and
   the 1.4 V bench shunt.

Date
   2026-12-26, between 16:48 and 16:55 UTC.

Figure
   0.9604 V with two second diodes a stage, 0.8556 V with three, and
   0.9376 V with both diodes doubled, schematic, against 1.0689 V for the
   design in the macro on the same schematic bench (1.0917 V extracted).
   Each added diode puts its junction and overlap capacitance on P, which
   divides the coupled swing, and on OUT, which then swings with RF, and
   that costs more than its current gains.

Source
   ``doc/runs.rst``, section "Rectifier at 0 and 70 C", and
   ``doc/design_notes.rst``, note "Second diodes too slow at tt and 0 C".
