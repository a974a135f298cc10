main_slope at slow_cold, second record: the RF step halved
==========================================================

Design
   The same macro as the first record, with the top bench's RF step
   halved, to show whether the step decides the figure.

Command
   ``signoff sim`` of the top bench with ``--at rf_points=60`` on a copy of
   signoff/skov_harvest.toml with a 120-minute run limit.

Corner
   slow_cold (ss, 0 C, res, cap and hbt wcs), 350 mV peak at the pump input,
   extracted core.

Date
   2026-12-25, between 10:40 and 11:41 UTC, 3655 s of CPU.

Figure
   top.store_slope = -0.175 mV/us (against -0.243 mV/us at 30 points a
   cycle), one release at 33.25 us, v_gap 1.12 mV, RF peak 348.2 to
   348.7 mV. STORE still falls with the core on, so the step does not
   decide the miss.

Source
   ``doc/runs.rst``, section "Top at 60 points a cycle, slow_cold".
