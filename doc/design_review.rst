Design review
=============

The architecture plan was reviewed before design work by reviewers who worked
concrete cases through it by hand, without simulation. A second reading of the
plan and the specification added the cases R2-1 and R2-2. Each finding below
names the case that fails, how serious it is, what the design does about it,
and the test or run that covers it. Where that test is not built yet, the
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
     - Row rect_out at every corner (schematic until the core is drawn) and
       the recorded ``rect`` runs with their CPU time. The finding holds: the
       slow_cold output is below 0.24 V and stays open in
       ``signoff/pending``. Row quiescent at typ is met (154 nA).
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
       (VLOAD below 0.05 mV). The planted fault that drops the READY hold is
       not built yet.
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
       rect and top. The top bench takes about 1300 s a corner, over its
       budget (``signoff/pending``, top_cpu).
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
     - The rect bench leaves the 1 nF off, starts every ladder node below its
       settled level so that the figure can only err low, accepts RF peaks
       only from 346.5 to 350 mV (247.5 to 250 mV for rect_low), and prints
       the output only once it rises at less than 1 mV/us.
     - Rows rect_out and rect_out_250 at every corner. The drift gate no
       longer hides a falling output, but at slow_cold the bench's time step
       still makes the figure read high, which stays open
       (``signoff/pending``, rect_step_check).
   * - R2-2
     - Where the 1.4 V bench shunt conducts, model and transistors both read
       1.4 V, so model.err_pct compares the shunt with itself.
     - serious
     - Where the shunt conducts, the model bench must compare the delivered
       currents at 1.4 V and turn the difference into output voltage through
       the extracted core's output resistance.
     - Not built yet: the model bench comes with the model.
