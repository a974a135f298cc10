main_slope at slow_cold, first record: the whole sign-off run in CI
===================================================================

Design
   The macro with the third rectifier design (stage 1's first well on VSS,
   35 MIM plates), extracted core and schematic wake path, trimmed to code
   5 at 35 C.

Command
   ``CI=true HOME= bash .ci/run`` on a clean clone of commit 00d47ec, which
   runs ``signoff run signoff/skov_harvest.toml``; the top bench at 30
   points a cycle.

Corner
   slow_cold (ss, 0 C, res, cap and hbt wcs), 350 mV peak at the pump
   input, STORE (1 nF) started 5 mV below the static release level, core at
   1 uA once its rail is up.

Date
   2026-12-25, between 14:32 and 15:20 UTC.

Figure
   top.store_slope = -0.243 mV/us over the last microsecond with the core
   on, against at least 0 mV/us, after one release 33.4 us into the run
   (v_gap 1.12 mV). The pump does not carry the 1 uA core at the release
   level there.

Source
   ``doc/runs.rst``, section "Whole sign-off run in CI".
