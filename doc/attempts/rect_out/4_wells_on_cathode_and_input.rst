rect_out at slow_cold, fourth design: every first well on its cathode, every second well on the stage's input
=============================================================================================================

Design
   The third design's diodes and 35 MIM plates, with the first well of every
   stage on its cathode P (stage 1's included) and the second well on the
   stage's input, one stage step below its cathode (VSS in stage 1), because
   the third design's wells failed quasi-diode eta at 70 C. Drawn by
   ``layout/rect_core.py`` and extracted. This is the design in the macro.

Command
   ``signoff sim signoff/skov_harvest.toml rect --corner
   typ,slow_cold,fast_hot -j 3``, on the extracted core with its fingers
   merged and the kit's junctions on the nine ladder wells, and the same at
   320 points a cycle (``--at points=320``).

Corner
   slow_cold (ss, 0 C, res, cap and hbt wcs), 350 mV peak at the pump input,
   1 uA load and the 1.4 V bench shunt.

Date
   2026-12-26, between 13:20 and 13:33 UTC.

Figure
   0.6009 V into 1 uA, extracted, at 160 points a cycle (0.5979 V at 320),
   against 0.6268 V for the third design in the same bench. The same runs
   give 1.3877 V at typ and 1.4096 V at fast_hot.

Source
   ``doc/runs.rst``, section "Wells on the cathode and the stage's input",
   and ``doc/design_notes.rst``, note "Wells that leaked at 70 C".
