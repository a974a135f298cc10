main_slope at slow_cold, fourth record: the pump with its wells on the cathode and the stage's input
====================================================================================================

Design
   The macro with the fourth rectifier design: the first well of every
   stage on its cathode P and the second well on the stage's input, one
   stage step below its cathode (``doc/attempts/rect_out``). The benches
   are those of the third record.

Command
   ``signoff sim signoff/skov_harvest.toml rect --corner slow_cold`` and
   ``signoff sim signoff/skov_harvest.toml top --corner slow_cold``.

Corner
   slow_cold (ss, 0 C, res, cap and hbt wcs), 350 mV peak at the pump input,
   extracted core, 1 uA load.

Date
   2026-12-26: rect between 13:20 and 13:24 UTC, top between 13:27 and
   13:40 UTC.

Figure
   rect.vout = 0.6009 V into 1 uA (extracted), 380 mV below the release
   level, so the pump cannot carry the core once the comparator has
   released. top.store_slope = -0.416 mV/us (one release 27.55 us into the
   run, v_gap 1.20 mV). The slope follows from rect_out at slow_cold, which
   the locked limits hold out of reach.

Source
   ``doc/runs.rst``, section "Wells on the cathode and the stage's input".
