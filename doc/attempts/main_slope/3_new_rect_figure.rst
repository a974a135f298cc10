main_slope at slow_cold, third record: the run with the new rect figure
=======================================================================

Design
   The same macro as the first record. The rect bench now settles at a low
   carrier first and measures the pump wherever it settles, so it prints a
   figure at slow_cold; the top bench approaches release at 91.5 MHz and
   hands over to 915 MHz 1.5 us before it.

Command
   ``signoff sim signoff/skov_harvest.toml rect --corner slow_cold`` and
   ``signoff sim signoff/skov_harvest.toml top --corner slow_cold``, then
   the whole sign-off run of commit d1746d4 (``.ci/run`` on a clean clone).

Corner
   slow_cold (ss, 0 C, res, cap and hbt wcs), 350 mV peak at the pump input,
   extracted core, 1 uA load.

Date
   2026-12-26: top between 01:25 and 01:42 UTC, rect between 02:20 and
   02:25 UTC, the whole run before 03:00 UTC.

Figure
   rect.vout = 0.6268 V into 1 uA (extracted), 360 mV below the release
   level of 0.987 V, so the pump cannot carry the core once the comparator
   has released. top.store_slope = -0.183 mV/us (release 12.53 us into the
   run, v_gap 1.18 mV), and -0.1827 mV/us in the whole run. The slope
   follows from rect_out at slow_cold, which the locked limits hold out of
   reach.

Source
   ``doc/runs.rst``, sections "Rectifier at every corner" and "Whole
   sign-off run in CI".
