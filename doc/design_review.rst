Design review
=============

The architecture plan was read before design work, and concrete cases were
worked through it without simulation. A second reading of the
plan and the specification added the cases R2-1 and R2-2. The first cut was
then read as a design review (findings FC1 to FC12), the revised plan once
more (PR1 to PR6), the landed design once more (RV1 to RV7), and the
quasi-diodes at both ends of the temperature range, the release fed from
RF and the pump at both ends of the temperature range (QD1, RL1, RT1); those
tables follow the first. Each finding below
names the case that fails, how serious it is, what the design does about it,
and the test or run that checks it. Where that test is not built yet, the
table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A header sized as 25 kOhm at 0.88 V saturates at 2 to 3 uA at ss and
       0 C once charge sharing leaves STORE at 0.80 V, against the 9 uA that
       moves 90 pC in 10 us.
     - serious
     - The header is sized by current: at least 20 uA saturated at
       |Vgs| = 0.80 V, ss, 0 C, shortest hv length, at most 25 kOhm in
       triode there. Off leakage is checked at fast_hot.
     - Row load_on at every corner (met, 1.1 mV at worst), and the recorded
       ``on`` run at slow_cold with code 0, the code that puts release lowest
       (2.2 mV).
   * - DR2
     - Benches at a fixed mid code put the untrimmed release at 0.76 to
       0.82 V at fast_hot, inside the 0 to 0.85 V ramp, so VLOAD follows
       STORE.
     - serious
     - Every bench that passes through release runs the trim search at 35 C
       for its own corner and sample first (``benches/ctl/trim.ctl``).
     - Row load_off at every corner (met, 0.06 mV at worst). The recorded
       ``ramp`` run at fast_hot with code 0 shows the failing case itself:
       the load connects at 0.75 V.
   * - DR3
     - Diodes sized at typ give about 0.8 V at ss and 0 C. Sized at ss and
       0 C they are very wide, the typ output exceeds 1.4 V, the P nodes
       carry picofarads and the pump leaks back from STORE.
     - serious
     - Diodes sized towards slow_cold within the area and parasitic limits,
       coupling caps at least 20 times the P node parasitics, a bench shunt
       at 1.4 V, pump leakage carried in the quiescent budget.
     - Row rect_out at every corner on the extracted core, and the recorded
       ``rect`` runs with their CPU time. The first cut's slow_cold output
       was below 0.24 V; FC1 below gives the fix. Row quiescent at typ.
       The MIM now stays under the kit's recommended total per chip, so the
       coupling caps are 30 pF, about ten times the P node's load.
   * - DR4
     - Trim segments next to VSS make the release level hyperbolic in the
       code, with steps from 45 to 12 mV.
     - serious
     - Trim segments in the upper leg next to STORE, shorted by lv PMOS
       switches, so the step is uniform.
     - The recorded sweep of all 16 codes at typ and 35 C
       (``doc/runs.rst``).
   * - DR5
     - READY gated only OUT. A first stage that latched high before the
       reference ran connects the load when READY rises.
     - serious
     - READY low forces the comparator's decision and its hysteresis state
       to "below threshold".
     - Row load_off, and the recorded ``ramp`` run at slow_cold with code 0
       (VLOAD below 0.05 mV). The planted fault that drops the READY hold
       fails the row ramp_out (FC5).
   * - DR6
     - Each ngspice reset parses the netlist again. If the mismatch draws
       are not repeated, the trim at 35 C and the measurement see different
       samples.
     - serious
     - Trim and measurement stay in one session, and every trimming bench
       measures VREF at code 8 and 35 C before and after its mode changes and
       stops with an error if it moved (``benches/ctl/persist.ctl``).
     - The persistence check inside thr, iq, ramp, on and top, and
       ``tests/test_mismatch_seed.py`` (the same seed gives the same draw).
   * - DR7
     - A start 20 mV below release lies inside the hysteresis band, where the
       start state decides whether top.releases reads 0, 1 or 2.
     - serious
     - STORE starts 5 mV below its measured release level with OUT, EN and
       VLOAD set low, and the bench fails unless they read low at t = 0.
     - Row main at every corner and row main_typ (both met). The top bench
       also sets the comparator's two stages to "below threshold" at t = 0.
   * - DR8
     - Hysteresis from positive feedback in a weak-inversion stage is PTAT and
       ranges from about 116 to 209 mV, while charge sharing drops STORE by
       up to 102 mV.
     - serious
     - Ratiometric hysteresis from a divider segment switched by HYSTB, about
       15 % of the release level.
     - Rows hysteresis and hysteresis_mismatch (162 to 189 mV) and row
       main.
   * - DR9
     - The top run needs 10 to 26 us of carrier, the model bench repeats
       three extracted runs, and the rect row runs in two configurations.
     - minor
     - top starts 5 mV below release, the RF step is chosen by a halving
       check, and the CPU time of rect and top is recorded.
     - CI prints its own time, and ``doc/runs.rst`` records the CPU time of
       rect and top (FC10).
   * - DR10
     - The plan's -20 dBm sensitivity rested on a 0.2 pF pump input, while
       the pump input is tens of pF.
     - minor
     - Match loss and sensitivity are quoted only from runs, and the match
       script prints its loss.
     - ``rect`` prints the available source power.
   * - R2-1
     - With the board's 1 nF on the rect bench, a pump at slow_cold that
       settles at 1.10 V and starts at 1.22 V falls at only 0.4 mV/us, so a
       1 mV/us drift gate prints 1.22 V and rect_out passes.
     - serious
     - The rect bench leaves the 1 nF off, accepts RF peaks only from 346.5
       to 350 mV (247.5 to 250 mV for rect_low), and prints the output only
       once it rises at less than 1 mV/us, from a pass in which every ladder
       node ended above its start and every diode conducted.
     - Rows rect_out and rect_out_250 at every corner, and the halving runs
       (FC8). A start above the settled level can leave the ladder's bottom
       floating while every node rises, which let 1.387 V through at
       slow_cold before the diode check was added. rect_out is now missed at
       slow_cold (``signoff/pending``).
   * - R2-2
     - Where the 1.4 V bench shunt conducts, model and transistors both read
       1.4 V, so model.err_pct compares the shunt with itself.
     - serious
     - Where the shunt conducts, the model bench must compare the delivered
       currents at 1.4 V and turn the difference into output voltage through
       the extracted core's output resistance.
     - Row model_agree at every corner (model bench). At 350 mV the shunt
       conducts at typ and fast_hot, where the currents differ by 0.37 % and
       0.06 % of output. The row is met at typ and fast_hot and missed at
       slow_cold (``signoff/pending``).

Review of the first cut
-----------------------

The first cut was read as a design review: its netlists, benches and
waveforms, a whole CI run on a clean clone, short bench runs at single
corners, a study of the quasi-diode at ss and 0 C, and the tests, scripts and
documents with 30 mutations of the scripts. The revised plan was then read
once more against the specification, without simulation (PR1 to PR6). Figures below are
from the runs that ``doc/runs.rst`` records.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC1
     - rect_out at slow_cold reads below 0.24 V against 1.2 V. With every
       well on its cathode a diode needs about 45 mm.
     - serious
     - Diodes at L = 0.3 um, the second well on the output of the stage two
       below, the same 1.5 mm.
     - Row rect_out at every corner on the extracted core. It is met at typ
       and fast_hot and missed at slow_cold: runs of 60 us from an ideal
       350 mV source fell through 0.89 V, and the model settles at 0.70 V
       (``signoff/pending``). The 1.387 V printed earlier came from a
       floating ladder.
   * - FC2
     - A forward-biased well turns on the vertical PNP (p+, n-well,
       substrate), which the MOS model lacks.
     - serious
     - The kit's pnpMPA under each p+ region of every diode as bench parts in
       the qd bench, and in recorded rect and iq runs at fast_hot with the
       whole pump (``make run-pnp``).
     - qd prints i_sub_na and i_well_na. The recorded runs: rect at fast_hot 1.257 V into 1 uA with 9.9 uA into the substrate, and iq at fast_hot 6.29 uA with a hold-up time of 196 us (``make run-pnp``, schematic, 2026-12-25, ``doc/runs.rst``).
   * - FC3
     - qd set its ladder at the corner's vdd (0.8 V at slow_cold) and took
       eta from the anode current alone.
     - serious
     - Ladder at 1.2 V and at 1.4 V whatever the corner, each well on the
       node that the pump uses, eta the worse of the anode and the cathode.
     - Row qd_eta at every corner: 92.5 % at fast_hot (96.2 % at typ, 97.0 % at slow_cold; CI run of 2026-12-25, schematic) at worst.
   * - FC4
     - top started 5 mV below a release level taken on a 1 mV/us ramp, which
       includes the divider's lag, so it released at slow_cold even with RF
       off, and main could not fail.
     - serious
     - STORE starts 5 mV below the static release level, found on a
       0.1 mV/us ramp, and an RF-off control run from the same start must
       not release.
     - Row main at every corner, and the control run inside top.
   * - FC5
     - With the READY hold dropped, OUT rose to 0.51 V at slow_cold, but the
       header cannot conduct there, so load_off did not fail.
     - serious
     - ramp prints the highest OUT, held at 0.1 V or below by the row
       ramp_out of the project's own.
     - Row ramp_out at every corner (38 to 56 mV), and the planted fault
       ``ready_hold`` fails it at every corner.
   * - FC6
     - ref_startup read 0.811 V at slow_cold: the hv PMOS gate capacitor of
       the ramp compensation stays in depletion at ss and 0 C.
     - serious
     - A 2.3 x 2.3 um cap_cmim from STORE.
     - Row ref_startup at every corner (0.745 V at slow_cold) and at both
       passive crossings (0.595 and 0.675 V).
   * - FC7
     - With RF off at fast_hot STORE loses more than the core's 1 uA, and no
       row saw it.
     - serious
     - iq printed at fast_hot under the stretch row iq_hot, and the iq bench
       prints the hold-up time.
     - Row iq_hot: 3.92 uA at fast_hot and 1.4 V, over its 1 uA and listed in ``signoff/pending`` (CI run of 2026-12-25, extracted core); hold-up 237 us at fast_hot and 368 us at typ (iq bench, 2026-12-25, ``doc/runs.rst``).
   * - FC8
     - The rect bench's 40 points a cycle were shown at typ only, and at
       slow_cold the step decided the figure.
     - serious
     - 160 points a cycle, the ladder started from its settled profile in
       passes, the source held by a slow loop.
     - One halving run at each corner (``make run-rect-halving``):
       320 points a cycle raised vout by 2.8 mV at typ and 0.02 mV at
       fast_hot, so rect_step_check stays in ``signoff/pending``; the
       slow_cold pair (6.5 mV) came from a floating ladder.
   * - FC9
     - refloop found no operating point at ss, 0 C and STORE 1.4 V.
     - minor
     - The nodesets come from a start-up run at the same corner.
     - The crossing run at ss, 0 C, 1.4 V (0.347).
   * - FC10
     - top took 1396 s of CPU at typ, and CI's CPU total had to fit a 2-core
       machine within 120 minutes.
     - minor
     - top runs at 30 points a cycle with a loose truncation tolerance and
       ends 10.2 us after release; thr's trim trials sweep a narrow window.
     - ``.ci/run`` prints its CPU time; top's CPU time at each corner is in
       ``doc/runs.rst``. In the CI run of 2026-12-25 top's runs took
       736 s at typ, 837 s at fast_hot and 1909 s at slow_cold of wall time,
       one thread each (from the run folders' file times); at slow_cold the
       comparator releases 33 us into the run (top_cpu, listed in
       ``signoff/pending``).
   * - FC11
     - Six of thirty script mutations went uncaught; several figures named no
       run; a datasheet sentence was fixed text; three cells lacked the size
       reasons that the README claims.
     - minor
     - Tests added for each escaped mutation, views taken from each figure,
       runs named in the documents, size reasons in wake_div, load_switch and
       pump_stage.
     - pytest in CI.
   * - FC12
     - The pump input is about 10 pF, so a Q = 30 match loses over 10 dB and
       the sensitivity lies far from published CMOS harvesters.
     - minor
     - Inherent to a pump sized for 350 mV at ss and 0 C (which still falls
       short there, FC1); stated with its run.
     - The rect bench's source power: -8.10 dBm at typ and -5.60 dBm at
       fast_hot (rect bench, extracted core, CI run of 2026-12-25), behind an
       11.5 dB match loss at typ; none at slow_cold, where the bench prints
       no figure.
   * - PR1
     - The deeper well bias raises the pump's RF-off leakage at typ, which
       could push quiescent past 250 nA.
     - serious
     - The core alone was measured first: 46 nA at 1.2 V, RF off, typ.
     - Row quiescent at typ: 176.5 nA (CI run of 2026-12-25, schematic wake path and extracted core).
   * - PR2
     - The cathode junction of the second diode sits two stage steps above
       its well, so a PNP on the anode alone misses its substrate current.
     - serious
     - A pnpMPA under the anode and under the cathode of every diode.
     - qd.i_sub_na and the recorded fast_hot runs.
   * - PR3
     - A two-terminal Dickson model has no well or substrate path, and where
       the shunt clamps both outputs a voltage comparison reads 0 %.
     - serious
     - Per-stage loss currents in the model, delivered currents compared
       where the shunt conducts.
     - The model bench's row model_agree: 4.22 % at typ and 1.05 % at
       fast_hot, missed at slow_cold (50.9 %, where the pump's output at 300 mV
       is 50 mV) and listed in ``signoff/pending`` (CI run of 2026-12-26). The model carries the
       well-junction currents;
       the substrate currents of the vertical PNPs are not in the model,
       because the extracted core that it is compared with has none.
   * - PR4
     - main counts one release even when the pump cannot carry the core.
     - serious
     - top prints STORE's mean slope over the last microsecond with the core
       on, held at zero or above by the row main_slope.
     - Row main_slope at every corner: 3.59 mV/us at typ and 16.0 mV/us at fast_hot; -0.18 mV/us at slow_cold, missed, out of reach and listed in ``signoff/pending`` (CI run of 2026-12-26, 30 points a cycle).
   * - PR5
     - The bench allowances added up to about 211 CPU minutes against the
       150-minute cap.
     - serious
     - Narrow trim trials in thr and top, top ended after release, RF runs
       started from a settled ladder.
     - ``.ci/run`` prints the whole run's CPU time: 8610 s (144 minutes) in 2861 s of wall time on 8 cores (CI run of 2026-12-25 on a clean clone of commit 00d47ec); two later runs of the same benches took 8623 s and 9297 s, the last above 150 minutes on a slower host (``signoff/pending``, ci_cpu).
   * - PR6
     - The plan dropped the measurement of two kit rules that the
       specification asks for.
     - serious
     - ``scripts/rule_margins.py`` measures the LU.b tie distance and the
       wide-line spaces of the drawn core; signoff's DRC stays the gate.
     - ``make rule-margins`` and its tests on drawn cases.

The landed design (corners and mismatch closed, rect_core drawn and
extracted, the model and the datasheet) was read once more as a design
review, against a whole CI run on a clean clone (findings RV1 to RV7). The
quasi-diodes' wells were then run at each corner's process at 0 and 70 C
(QD1), the release level fed from RF (RL1), and the pump at 0 and 70 C
(RT1).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - rect and rect_low printed no figure where the settled output lies far
       below their start: rect at slow_cold, rect_low at typ and slow_cold.
     - serious
     - The rect benches settle the ladder quasi-statically at 9.15 and then
       91.5 MHz, calibrate the source, and run one pass of 1830 cycles at
       915 MHz from the cycle means, with the conduction check and the drift
       limit kept.
     - rect and rect_low print a figure at every corner in the whole run
       (rect 0.6268 V at slow_cold, rect_low 0.390, -0.432 and 1.109 V);
       the long runs at slow_cold and the halving runs in ``doc/runs.rst``,
       sections "Rectifier at every corner" and "Long runs at slow_cold".
       The halving moved slow_cold by 4.4 mV (rect_step_check, open).
   * - RV2
     - model_agree at slow_cold read 12.9 % from held references whose
       current was still rising.
     - serious
     - The held references settle at 9.15 and 91.5 MHz and then at 915 MHz,
       and take their means from the integral of the written current
       (``meas avg`` misread them under the carrier).
     - Row model_agree in the whole run and held runs of 40000 cycles at
       slow_cold and typ (``doc/runs.rst``, "Model bench"). It misses at
       slow_cold, 50.9 %, set by an output near 0 V at 300 mV, and stays in
       ``signoff/pending`` with six attempts.
   * - RV3
     - CI took 48 minutes of wall time and 144 to 155 CPU minutes, set by
       top at slow_cold (2037 s).
     - serious
     - top approaches release at 91.5 MHz from a clean start; the rect
       benches settle at a lower carrier; the model's held runs start from
       the settled ladder; thr's and on's trials end at release.
     - ``.ci/run``'s printed times: 2096 s of wall time and 8520 s of CPU in
       the CI run of 2026-12-26 (commit 95abd60), with two long runs beside
       it; top 959 to 1077 s a corner. Not met: ci_cpu and top_cpu stay in
       ``signoff/pending`` with each bench's time (``doc/runs.rst``, "Whole
       sign-off run in CI").
   * - RV4
     - thr's sample 3 at slow_cold found its operating point only through
       the transient fallback; two typ samples stopped on 'timestep too
       small'.
     - minor
     - Every trim trial and ramp starts from STORE = 0 with every node at
       0 V; thr runs at half the fixture's truncation tolerance, which let
       sample 5 at slow_cold through its release edge.
     - thr with 50 samples at typ and at slow_cold, recorded in
       ``doc/runs.rst``, "Wake benches from a defined start": no log
       mentions gmin or source stepping, the fallback or 'timestep too
       small'; release_mismatch and hysteresis_mismatch in the whole run.
   * - RV5
     - The trim budget's 24 mV step and +-180 mV span exclude each other in a
       four-bit binary trim about code 8.
     - minor
     - The plan's budget reads a largest step of 25 mV and a span of at
       least -180 and +160 mV.
     - ``make run-trim-codes``: largest step 24.3 mV, span -187.5 and
       +162.4 mV (``doc/runs.rst``, "Trim codes and the header").
   * - RV6
     - The C-only extraction holds no n-well to substrate junction on the
       pump wells.
     - minor
     - The kit's ddnwpsub on each of the nine ladder wells as bench parts in
       the rect benches (``benches/wells.inc``), with the drawn area and
       perimeter, its sidewall charge written as area junctions.
     - Rows rect_out, rect_vdd and rect_out_250 on the extracted core. The
       L-match was fitted without the junctions and is not fitted again
       (``doc/design_notes.rst``, "Well junctions missing from the
       extraction").
   * - RV7
     - rect_out at slow_cold settles near 0.63 V and no design inside the
       kit's recommended MIM total reaches 1.2 V.
     - serious
     - The locked row carries out_of_reach with the four designs' records
       (``doc/attempts/rect_out``); main_slope carries out_of_reach with
       four records of its own (``doc/attempts/main_slope``); both stay
       printed as unmet.
     - The release runs (``doc/runs.rst``, "Release run").
   * - QD1
     - At 70 C stage 1's first diode, well on its anode, reads 87.3 % eta;
       second diodes with wells two stages down, 75.3 % at ss.
     - serious
     - First wells on their cathodes, second wells on the stage's input.
     - Rows qd_eta, qd_eta_temps.
   * - RL1
     - The documents gave the release level without its ramp; fed from RF
       at fast_hot, the macro releases at 1.168 V.
     - minor
     - Release rows name the 1 mV/us ramp; README's Operation gives the RF
       case.
     - Recorded run from STORE = 0.
   * - RT1
     - At tt and 0 C the pump gives 1.092 V into 1 uA: each second well one
       stage step below its cathode.
     - serious
     - None found; three designs recorded, out of reach.
     - Row rect_out_temps.
