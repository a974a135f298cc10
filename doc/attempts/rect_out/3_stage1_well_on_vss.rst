rect_out at slow_cold, third design: stage 1's first well on VSS, 35 MIM plates
===============================================================================

Design
   The second design with stage 1's first well moved from its cathode P to
   VSS, because P1 swings below VSS, and four coupling and three hold plates
   of 7.5 pF a stage, 173950 um2 of MIM in 35 plates, under the kit's
   recommended total per chip (MIM.gR, 174800 um2). Drawn by
   ``layout/rect_core.py`` and extracted (commit 4a5e0c3 and later). Its
   wells failed eta at 70 C, and the fourth design replaced it.

Command
   Scratch decks on the extracted core (the extraction of ``make layout``):
   an ideal 915 MHz source of 350 mV peak at the core's input, 160 points a
   cycle, every ladder node started at its share of STORE, 55000 cycles
   (60 us) into 1 uA and the bench shunt. Then
   ``signoff sim signoff/skov_harvest.toml rect --corner slow_cold`` with the
   diode-conduction check.

Corner
   slow_cold (ss, 0 C, res, cap and hbt wcs), 350 mV peak, 1 uA load.

Date
   2026-12-25, between 12:05 and 12:50 UTC.

Figure
   Below 0.89 V, extracted. From 1.0 V STORE averaged 1.014, 0.994, 0.969,
   0.941, 0.913 and 0.887 V over successive windows of 11 us; from 1.3 V,
   1.298, 1.234, 1.187, 1.144, 1.103 and 1.065 V. Both still fell. Held at
   1.2 V the core delivered 0.32 to 0.76 uA, still moving, against the
   1 uA load. The rect bench printed no figure. The model bench of the CI
   run of 2026-12-25 (commit 00d47ec) put the settled output at 0.696 V and
   the extracted core held at the model's output at 0.669 V.

Source
   ``doc/runs.rst``, sections "Rectifier at slow_cold from both sides" and
   "Model bench", and ``doc/design_notes.rst``, note "A floating ladder in
   the rect benches".
