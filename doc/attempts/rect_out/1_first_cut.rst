rect_out at slow_cold, first design: the first cut
==================================================

Design
   Five pump stages of two 1.5 mm quasi-diodes at L = 0.13 um (150 fingers
   of 10 um), the first well on its cathode P, the second well on the
   stage's input node, one stage step below its cathode. Six coupling and
   six hold plates of 7.5 pF a stage. Schematic with estimated wire loads
   (commit 340de81).

Command
   ``signoff sim signoff/skov_harvest.toml rect --corner slow_cold`` (the
   target ``make run-rect``), and single-pass scratch decks of the same
   bench at 40, 80 and 160 points a cycle.

Corner
   slow_cold (ss, 0 C, res, cap and hbt wcs), 350 mV peak at the pump input,
   1 uA load and the 1.4 V bench shunt.

Date
   2026-12-24, between 20:40 and 21:29 UTC (the rect bench), and the scratch
   step runs the same night.

Figure
   Below 0.24 V, schematic. The bench printed 0.368 V from a ladder that had
   not converged. Runs started at 0.30 V drifted by +0.65, -3.8 and
   -5.3 mV/us at 40, 80 and 160 points a cycle, and at 160 points the output
   still fell from a start at 0.24 V.

Source
   ``doc/runs.rst``, section "Rectifier at three corners, first cut", and
   ``doc/design_notes.rst``, note "Diodes sized for slow_cold did not fit".
