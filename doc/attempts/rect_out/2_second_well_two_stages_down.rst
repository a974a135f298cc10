rect_out at slow_cold, second design: L = 0.3 um, second well two stages down
=============================================================================

Design
   The same 1.5 mm quasi-diodes at L = 0.3 um, where the halo leaves the
   lowest threshold at ss and 0 C, and the second diode's well on the output
   of the stage two below (VSS for stages 1 and 2), a static forward bias of
   two stage steps. Every first well on its cathode P, stage 1's included.
   Six coupling and six hold plates a stage, 298200 um2 of MIM (commits
   ef49dfe and f584b19, the first drawn core).

Command
   ``signoff sim signoff/skov_harvest.toml rect --corner slow_cold``, on the
   extracted core with its fingers merged.

Corner
   slow_cold (ss, 0 C, res, cap and hbt wcs), 350 mV peak at the pump input,
   1 uA load and the 1.4 V bench shunt.

Date
   2026-12-25.

Figure
   No valid figure. The bench printed about 1.39 V, accepted because every
   ladder node ended its last pass above its start. The ladder had been
   started above the level that the pump can hold, its bottom diodes stopped
   conducting, and the lower nodes floated up while the upper stages pumped
   from them. The bench's check that every diode conducts, which rejects
   such a pass, came later. The design notes keep this figure without a
   table of its own: the runs record's table of 07:05 UTC (1.3866 V at
   slow_cold, P1 at 0.37 V where a pumping ladder holds it near 0.09 V) was
   made after the MIM change of the third design.

Source
   ``doc/design_notes.rst``, notes "Diodes sized for slow_cold did not fit"
   and "A floating ladder in the rect benches", and ``doc/runs.rst``,
   section "Rectifier on the extracted core".
