Recorded runs
=============

These runs are made outside CI and recorded here, misses included. Each run
names its command, its corner, the date it was made (UTC) and whether its
figures come from the schematic or the extracted core. The make targets are in
the ``Makefile``. The runs of the revised pump and drawn core come first; the
first cut's runs follow, kept for the record.

Whole sign-off run in CI
------------------------

``CI=true HOME= bash .ci/run`` on a clean clone of commit 00d47ec,
2026-12-25 between 14:32 and 15:20, extracted core with its fingers merged
and schematic wake path: rect_core SIGNOFF OPEN (rect_out prints no figure
at slow_cold), skov_harvest SIGNOFF OPEN (rect_out at slow_cold, model_agree
at slow_cold, 12.86 %, and main_slope at slow_cold, -0.243 mV/us, all in
``signoff/pending``), the planted faults caught (3 of 3 in skov_harvest, 1 of
1 in rect_core), 2861 s of wall time and 8610 s (144 minutes) of CPU on 8
cores, exit status 0. The figures are in the README's results table, in
``doc/datasheet.md`` and in ``doc/datasheet_table.md``. Wall time of each
bench's run in skov_harvest, one thread each, from its run folder's file
times: rect 274, 368 and 127 s at typ, slow_cold and fast_hot; rect_low 223,
222 and 125 s; top 793, 2037 and 858 s; model 354 to 358 s at each corner;
thr 25 s a run on average (53 runs); iq, ramp and on 26 to 34 s; qd,
model_fit and refloop below 3 s. signoff noted that in thr's slow_cold
mismatch sample 3 two operating points were found only by ngspice's
transient fallback after gmin and source stepping failed; that sample's
release level, 0.976 V, lies inside the other samples' spread.

The same work ran twice more on clean clones of later commits that changed
only documents, the datasheet script and the model bench's code, not its
decks: commit 151bb0b between 15:37 and 16:24 (2828 s of wall time, 8623 s
of CPU) and commit 3d88cd6 between 16:34 and 17:25 (3030 s, 9297 s, that is
155 minutes), each with exit status 0, the same verdicts and a values.csv
identical to the first run's. In the last run every bench took about 8 %
longer (top 3931 s against 3623 s over its three corners, thr 1454 s
against 1351 s), so the host ran slower, and the CPU total passed the
150 minutes that the project allows (``signoff/pending``, ci_cpu).

Earlier CI run of the corners' work
-----------------------------------

``CI=true HOME= bash .ci/run`` on a clean clone, 2026-12-25 between 10:41
and 11:27, extracted core with its fingers merged and schematic wake path:
rect_core SIGNOFF PASS, skov_harvest SIGNOFF OPEN (model_agree not built,
main_slope missed at slow_cold, both in ``signoff/pending``), 2737 s of wall
time and 7302 s of CPU on 8 cores. The figures are in the README's results
table and in ``doc/datasheet_table.md``. Wall time of each bench's run, one
thread each, from its run folder's file times: rect 281, 383 and 134 s at
typ, slow_cold and fast_hot; rect_low 376, 379 and 130 s; top 736, 1909 and
837 s; thr 29 s a run (51 runs at slow_cold); iq, ramp and on 28 to 38 s;
qd and refloop below 5 s. At fast_hot rect_low reached 1.173 V and then
stopped on the rect bench's check that the pump reaches the corner's STORE
level, which the specification asks at 350 mV alone; that check now runs in
rect only.

Release run
-----------

``signoff run signoff/rect_core.toml --release`` and ``signoff run
signoff/skov_harvest.toml --release`` on the working tree at commit 36e7239,
2026-12-25 between 12:49 and 13:52, extracted core and schematic wake path.
Both ended ``SIGNOFF FAIL``, because a release admits no pending row:

* rect_core: lock, pex, lvs, drc and faults pass; spec fails on rect_out,
  which prints no figure at slow_cold.
* skov_harvest: lock passes; spec fails on rect_out at slow_cold,
  model_agree at slow_cold (12.87 %) and main_slope at slow_cold
  (-0.243 mV/us); faults failed on the model entry of the planted fault,
  whose bench signoff could not run under the patch (mended since in
  commit cfe6496 with the model_fit bench).

Model bench
-----------

The model bench (``model/bench.py``) in the CI run of 2026-12-25 on a clean
clone of commit 00d47ec (section "Whole sign-off run in CI"). The bench fits the model from quasi-diode sweeps at the corner, then
holds the extracted core, driven by an ideal 915 MHz source, at the model's
output into 1 uA (or at 1.4 V where that is higher) and 30 mV lower, for 2400
cycles at 160 points a cycle from the model's ladder. The error is the
difference of the delivered currents times the core's output resistance,
against the core's output.

.. list-table::
   :header-rows: 1

   * - corner
     - 250 mV: model, core
     - 300 mV: model, core
     - 350 mV at 1.4 V: model, core
     - err_pct
     - eta_pct
     - t_cold_us
   * - typ
     - 0.420 V, 0.407 V
     - 1.087 V, 1.043 V
     - 1.375 uA, 1.434 uA
     - 4.29
     - 95.1
     - 87.6
   * - slow_cold
     - -0.549 V, -0.603 V
     - 0.025 V, 0.022 V
     - 0.696 V, 0.669 V (unclamped)
     - 12.9
     - 96.6
     - 951
   * - fast_hot
     - 1.148 V, 1.136 V
     - 1.322 V, 1.314 V
     - 6.62 uA, 6.47 uA
     - 1.03
     - 92.6
     - 12.5

The core's held current was still rising at the end of each typ and
slow_cold run (by 15 to 60 nA between the last two windows of 800 cycles),
toward the model's, so those errors are upper bounds. At slow_cold the pump
cannot feed 1 uA at 250 and 300 mV even into 0 V, and the 12.9 % is 3 mV of
an output of 22 mV; at 350 mV the model is within 3.9 %.

The attempts at model_agree:

1. Swing from the P nodes' share of RF alone (alpha 0.92 to 0.94): held at
   1.0 V and 250 mV peak, the model delivered 367 nA where the core
   delivered 223 nA (scratch deck, same sweeps).
2. Swing across each diode from an AC run of the extracted core with every
   ladder node free, 900 cycles a held run: err_pct 7.3 % (5.7 % at 250 mV,
   7.3 % at 300 mV, 0.8 % at 350 mV).
3. The same with 1200 cycles a held run: err_pct 6.1 % at typ.
4. The model decks at the corner's temperature (they had run at 27 C at
   every corner) and the second diodes' law fitted to every bias at once:
   1.1 % at fast_hot (18.7 % before), 29 % at slow_cold.
5. 2400 cycles a held run: the figures in the table above (CI).

Quasi-static check, scratch decks, typ, 250 mV peak, the extracted core held
at 1.0 V: 228 nA at 9.15 MHz after 2000 cycles and 223 nA at 915 MHz from
the 9.15 MHz ladder at 160 and 320 points a cycle, so the pump follows the
averaged diode laws that the model uses.

Top at 60 points a cycle, slow_cold
-----------------------------------

``signoff sim`` with ``--at rf_points=60`` on a copy of the configuration
with a 120-minute limit, 2026-12-25 between 10:40 and 11:41, extracted core:
one release at 33.25 us, v_gap 1.12 mV, store_slope -0.175 mV/us
(-0.243 mV/us at 30 points), RF peak 348.2 to 348.7 mV, 3655 s of CPU. The
row main_slope stays missed at slow_cold whatever the step.

Detector sweep
--------------

``model/detector_fit.py`` through a command bench on a copy of the
configuration, 2026-12-25 between 11:44 and 11:50, extracted core and
schematic wake path, 1 mV/us ramps, quiescent current and switch resistance
at STORE = 1.2 V.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - release
     - hysteresis
     - quiescent
     - switch resistance
     - ngspice CPU
   * - typ
     - 9
     - 1.0003 V
     - 164.3 mV
     - 176.5 nA
     - 355 Ohm
     - 23 s
   * - slow_cold
     - 5
     - 0.9871 V
     - 177.3 mV
     - 105.6 nA
     - 420 Ohm
     - 24 s
   * - fast_hot
     - 13
     - 1.0587 V
     - 162.5 mV
     - 1780 nA
     - 312 Ohm
     - 25 s

Release level against temperature
---------------------------------

``make run-release-temp`` (``signoff sim signoff/skov_harvest.toml thr
--corner typ --samples 0 --at temp=0,35,70``), 2026-12-25 at 11:37,
schematic wake path and extracted core, 78 s of CPU for the three runs. The
trim search at 35 C kept code 9 in each run.

.. list-table::
   :header-rows: 1

   * - temperature
     - release
     - disconnect
     - hysteresis
   * - 0 C
     - 988.9 mV
     - 826.1 mV
     - 162.7 mV
   * - 35 C
     - 1004.0 mV
     - 839.1 mV
     - 164.9 mV
   * - 70 C
     - 1027.1 mV
     - 858.0 mV
     - 169.2 mV

The release level moves by -15.1 mV from 35 to 0 C and by +23.1 mV from 35
to 70 C, inside the 60 mV that the release budget allows for drift. The
figures are kept in ``doc/release_temp.csv`` and plotted in
``doc/release_temp.png`` (``make plots``).

Rectifier at slow_cold from both sides
--------------------------------------

Scratch decks on the extracted core at slow_cold (the rect_core extraction of
``make layout``), 2026-12-25 between 12:05 and 12:50, an ideal 915 MHz source
of 350 mV peak at the core's input, 160 points a cycle, every ladder node
started at its share of STORE:

* Into 1 uA and the bench shunt, 55000 cycles (60 us): from 1.0 V, STORE
  averaged 1.014, 0.994, 0.969, 0.941, 0.913 and 0.887 V over successive
  windows of 11 us; from 1.3 V, 1.298, 1.234, 1.187, 1.144, 1.103 and
  1.065 V. Both still fell, so the settled output lies below 0.89 V.
* STORE held at 1.2 V, 20000 cycles: the delivered current rose to 0.32 uA
  from a ladder started at shares of 1.0 V and fell to 0.76 uA from shares of
  1.4 V, both still moving, so the pump delivers less than 1 uA at 1.2 V.
* STORE held at 1.39 V from shares of 1.39 V: the delivered current fell from
  1.24 uA in the first 2000 cycles to 0.38 uA after 20000.

The rect bench with the diode-conduction check
(``signoff sim signoff/skov_harvest.toml rect --corner slow_cold``, same
date) found the bottom diode idle in the second pass, restarted lower, and
printed no figure. rect_out is missed at slow_cold (``signoff/pending``); the
model puts the settled output at 0.70 V.

Rectifier on the extracted core
-------------------------------

``signoff sim signoff/skov_harvest.toml rect --corner CORNER`` (the target
``make run-rect``), 2026-12-25 between 07:05 and 07:20, extracted core with
its fingers merged, 160 points a cycle.

.. list-table::
   :header-rows: 1

   * - corner
     - vout
     - current delivered
     - RF peak
     - available source power
     - passes
     - CPU time
   * - typ
     - 1.3923 V
     - 1.38 uA
     - 347.5 mV
     - -8.10 dBm
     - 6
     - 234 s
   * - slow_cold
     - 1.3866 V
     - 1.11 uA
     - 348.3 mV
     - -6.90 dBm
     - 11
     - 331 s
   * - fast_hot
     - 1.3994 V
     - 2.94 uA
     - 347.5 mV
     - -5.60 dBm
     - 2
     - 115 s

The output at every corner sits on the knee of the 1.4 V bench shunt, which
takes the current above 1 uA. At slow_cold the last pass ended with P1 at
0.37 V and N1 at 0.46 V, where the pumping ladders of typ and fast_hot hold
P1 near 0.09 V: the bottom of the ladder had floated up, so the slow_cold
figure is not valid (section "Rectifier at slow_cold from both sides").

Step check. ``make run-rect-halving`` (320 points a cycle), 2026-12-25
between 07:20 and 07:45, extracted core: 1.3950 V at typ (407 s), 1.3930 V at
slow_cold and 1.3995 V at fast_hot (203 s). Halving the step raised vout by
2.8 mV at typ, 6.5 mV at slow_cold and 0.02 mV at fast_hot. At typ that is
more than the 2 mV the plan allows, so the item stays open in
``signoff/pending`` (rect_step_check). Both slow_cold figures came from a
floating ladder and say nothing about the step.

Quasi-diode with the vertical PNPs
----------------------------------

``signoff sim signoff/skov_harvest.toml qd --corner CORNER``, 2026-12-25 at
05:50, schematic. Worst eta (ladder at 1.2 and 1.4 V, the worse of anode and
cathode) is 96.2 % at typ, 97.0 % at slow_cold and 92.5 % at fast_hot. At
rest, the largest substrate current of one diode is 0.18 uA at typ, 11 nA at
slow_cold and 5.7 uA at fast_hot, from the second diodes of the upper stages,
whose cathodes sit four taps above their wells in the 1.4 V ladder.

``make run-pnp``, 2026-12-25 between 06:05 and 06:15, schematic with the
kit's pnpMPA under every p+ region of the pump (``scripts/pnp_variant.py``):

* rect at fast_hot: 1.257 V into 1 uA, so fast_hot still reaches 1.2 V with
  the PNPs. The substrate currents of stages 1 to 5 were 0.001, 0.73, 2.29,
  2.07 and 4.76 uA, 9.9 uA in all, against 2.9 uA delivered. The PNPs'
  emitter capacitance duplicates the MOS junction capacitance, and the
  schematic's match is detuned without the extracted wiring, so this figure is
  pessimistic.
* iq at fast_hot and 1.4 V: 6.29 uA into STORE with RF off (3.92 uA without
  the PNPs, extracted), and a hold-up time of 196 us.

Before stage 1's first well moved to VSS, the same rect run drew 5.7 uA out of
the substrate in stage 1, whose well swung below VSS.

Core leakage and quiescent current
----------------------------------

``signoff sim`` of a scratch bench holding the core alone at the corner's vdd
with RF off, operating point, 2026-12-25 at 07:25, extracted core: 46 nA at
typ and 1.2 V, 3.70 uA at fast_hot and 1.4 V (23.6 nA and 2.15 uA while stage
1's first well sat on P).

``signoff sim signoff/skov_harvest.toml iq --corner CORNER``, 2026-12-25 at
07:20: 176.5 nA at typ and 1.2 V (limit 250 nA), 3.92 uA at fast_hot and
1.4 V. The hold-up time, from the feed stopping at the corner's level with
the core at 1 uA until the load disconnects, is 368 us at typ and 237 us at
fast_hot.

Whole circuit from RF and its step check
----------------------------------------

``signoff sim signoff/skov_harvest.toml top --corner CORNER`` at 30 points a
cycle, and the same with ``--at rf_points=60`` (a copy of the configuration
with a 120-minute limit), 2026-12-25 between 08:49 and 09:45, extracted core
and schematic wake path.

.. list-table::
   :header-rows: 1

   * - corner, points a cycle
     - releases
     - release at
     - v_gap
     - store_slope
     - RF peak
     - CPU time
   * - typ, 30
     - 1
     - 3.84 us
     - 0.60 mV
     - 3.54 mV/us
     - 347.6 to 349.6 mV
     - 718 s
   * - typ, 60
     - 1
     - 3.85 us
     - 0.67 mV
     - 3.57 mV/us
     - 347.1 to 348.9 mV
     - 1433 s
   * - fast_hot, 30
     - 1
     - 1.98 us
     - 0.77 mV
     - 16.0 mV/us
     - 348.3 to 349.5 mV
     - 786 s
   * - fast_hot, 60
     - 1
     - 1.97 us
     - 0.58 mV
     - 16.0 mV/us
     - 348.7 to 350.0 mV
     - 1379 s
   * - slow_cold, 30
     - 1
     - 33.4 us
     - 1.12 mV
     - -0.24 mV/us
     - 348.2 to 349.1 mV
     - 1908 s

Halving the step moved none of top's figures at typ and fast_hot by more
than 0.2 mV or 0.04 mV/us. At slow_cold the release comes 33 us into the run
and STORE falls at 0.24 mV/us with the core on, so main_slope misses there
(``signoff/pending``); the run at 60 points read -0.175 mV/us (section
"Top at 60 points a cycle, slow_cold"). The RF-off control run from the same start gave no
release at any corner.

Wake path after the corner findings
-----------------------------------

Schematic, 2026-12-25 between 04:04 and 05:43, each bench run on its own
with ``signoff sim signoff/skov_harvest.toml BENCH --corner CORNER
--samples 0``. CPU time is from /usr/bin/time.

At typ: ramp 22.2 s (v_ref_ok 0.541 V, out_max 37.6 mV), thr 22.6 s
(release 1.0003 V, hysteresis 164.3 mV, code 9), on 27.4 s (0.71 mV),
refloop 3.2 s (0.344). At slow_cold ref_startup is 0.745 V (0.810 V before
the MIM capacitor) and ref_loop is 0.346. At fast_hot ref_startup is
0.577 V and ref_loop is 0.313.

``signoff sim -j 1 signoff/skov_harvest.toml thr --corner slow_cold``
(nominal and 50 mismatch samples): release 0.976 to 0.998 V, hysteresis
167 to 186 mV, codes 3 to 8, 1087 s of CPU for 51 runs (21.3 s a run,
28 s a run before the trim trials were narrowed).

Planted fault 2 (``tests/faults/ready_hold.patch``) on a patched copy:
out_max 0.388, 0.514 and 0.213 V at typ, slow_cold and fast_hot, so ramp_out
fails at every corner, while load_off stays met.

Crossings (``make run-crossings``, ``crossings/passives.toml`` for the
passive corners, ``--at vdd=...`` for the supply ones): every row of the wake
path is met.

.. list-table::
   :header-rows: 1

   * - crossing
     - ref_loop
     - v_ref_ok
     - out_max
     - release / hysteresis
     - v_drop
   * - ss, 0 C, STORE 1.4 V
     - 0.347
     - 0.745 V
     - 52.0 mV
     - 0.987 V / 177 mV
     - 1.06 mV
   * - ff, 70 C, STORE 0.8 V
     - 0.315
     - 0.577 V
     - 45.1 mV
     - 1.059 V / 163 mV
     - 0.50 mV
   * - ff with wcs passives
     - 0.285
     - 0.595 V
     - 45.0 mV
     - 1.081 V / 171 mV
     - 0.48 mV
   * - ss with bcs passives
     - 0.353
     - 0.675 V
     - 56.1 mV
     - 0.999 V / 176 mV
     - 1.02 mV

The rectifier's own shortest bench, qd, sets its ladder at 1.2 and 1.4 V
whatever the corner and holds no resistor or capacitor, so the supply and
passive crossings do not move it. It was run at the two passive crossings
all the same (``signoff sim crossings/passives.toml qd --corner CORNER``,
2026-12-25 at 08:09, schematic): worst eta 92.6 % for ff with wcs passives
and 97.0 % for ss with bcs passives, both met. The rect bench at the passive
crossings was not run.

The comparator's delay at slow_cold
-----------------------------------

Scratch benches of the whole macro at slow_cold with code 5, RF off unless
said, schematic wake path and extracted core, 2026-12-25 between 08:00 and
08:10. On a 0.1 mV/us ramp from 0.968 V the comparator released at
0.9799 V. On a 1 mV/us ramp from a start held at 0.975 V it released at
0.9980 V, 19 us after the divider's tap crossed VREF, and with STORE held at
0.990 V it released after 1.92 us with and without RF (VREF and the tap
agreed within 0.1 mV). The top bench at slow_cold therefore needs about
35 us of RF before release, where STORE rises at 0.6 mV/us.

The sections below are the first cut's runs, from its schematic.

Rectifier at three corners, first cut
-------------------------------------

``signoff sim signoff/skov_harvest.toml rect --corner CORNER`` (the target
``make run-rect``), 2026-12-24 between 20:40 and 21:29.

.. list-table::
   :header-rows: 1

   * - corner
     - vout
     - current delivered
     - available source power
     - CPU time
   * - typ
     - 1.397 V
     - 1.62 uA
     - -7.37 dBm
     - 36 s
   * - slow_cold
     - 0.368 V (not converged, see below)
     - 1.00 uA
     - -6.20 dBm
     - 161 s
   * - fast_hot
     - 1.417 V
     - 36.3 uA
     - -5.07 dBm
     - 67 s

The output at typ and fast_hot is held by the 1.4 V bench shunt, which takes
the current above 1 uA. The rect_low bench (250 mV peak) gave 0.493 V at typ
(204 s), 1.392 V at fast_hot (230 s) and no figure at slow_cold, where the pump
cannot deliver 1 uA even into 0 V (170 s).

Step check. At typ, 80 points a cycle moved vout by 0.2 mV against 40 points
(1.39661 V against 1.39681 V), so the bench's step of 40 points a cycle holds
there. At slow_cold it does not: single runs started at 0.30 V with about
348 mV peak drifted by +0.65, -3.8 and -5.3 mV/us at 40, 80 and 160 points a
cycle, and at 160 points the output still fell when started at 0.24 V. These
step runs were scratch decks outside the repository. The slow_cold output is
therefore below 0.24 V, a miss of the 1.2 V limit by far, and the printed
0.368 V is not a valid figure (``signoff/pending``, rows rect_out and
rect_step_check).

Whole circuit at typ, CPU time, first cut
-----------------------------------------

``make run-top-cpu``, started 2026-12-25 at 00:36: 1396 s of CPU for the
whole ``top`` bench at typ (trim search, release level, RF calibration in
three short passes and the 15 us run), against the 900 s budget of the plan.
The run gave one switch-on event, release 2.0 us after the start and STORE
minus VLOAD of 0.86 mV 10 us later, with 348.1 mV RF peak at the start and
347.4 mV at the end. The rect bench at typ took 36 s of CPU (above).

Release level against trim code
-------------------------------

``make run-trim-codes``: the ``thr`` bench at typ and 35 C with each code
forced, 2026-12-25.

.. list-table::
   :header-rows: 1

   * - code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - release (mV)
     - 793.7
     - 816.9
     - 840.3
     - 863.5
     - 887.1
     - 910.2
     - 933.5
     - 956.5
   * - code
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - release (mV)
     - 980.7
     - 1003.7
     - 1027.0
     - 1049.9
     - 1073.6
     - 1096.5
     - 1119.8
     - 1142.6

The steps run from 22.9 to 24.2 mV (mean 23.3 mV). The largest, 24.2 mV at
the carry from code 7 to 8, is 0.2 mV over the 24 mV that the release budget
allows. The span is 349 mV, 187 mV below and 162 mV above code 8, against the
planned +-180 mV. Hysteresis stays between 161 and 166 mV at every code. Both
budget misses stand in ``signoff/pending`` (trim_step_span). The release
level at 35 C is linear in the code, as DR4 requires.

The code that puts release lowest
---------------------------------

``make run-lowest-release``, 2026-12-25 at 00:36, with code 0 forced.

* ``on`` at slow_cold: the comparator released 272 us into the 1 mV/us ramp
  and STORE minus VLOAD 10 us later was 2.2 mV (limit 50 mV). The header
  sizing of DR1 holds at the lowest release level.
* ``ramp`` at slow_cold: VLOAD stayed below 0.05 mV while STORE ramped from 0
  to 0.85 V in 100 us, and READY rose at STORE = 0.53 V. The READY hold of
  DR5 keeps the load off. The reference settled (within 5 mV of its final
  VREF, READY high) at STORE = 0.832 V, which misses the 0.80 V limit of
  ref_startup, as the trimmed run does (0.811 V).
* ``ramp`` at fast_hot: code 0 puts the release level near 0.75 V, inside the
  ramp, so the load connected at STORE = 0.75 V and VLOAD reached 0.847 V.
  This is the case that DR2 found with a fixed code, and the reason that every
  bench trims first: with the trimmed code the same ramp leaves VLOAD at
  0.06 mV (row load_off). READY rose at STORE = 0.30 V.
