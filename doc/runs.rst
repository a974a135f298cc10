Recorded runs
=============

These runs are made outside CI and recorded here, misses included. Each run
names its command, its corner, the date it was made (UTC) and whether its
figures come from the schematic or the extracted core. The make targets are in
the ``Makefile``. The runs of the revised pump and drawn core come first; the
first cut's runs follow, kept for the record.

Whole sign-off run in CI
------------------------

``CI=true HOME= bash .ci/run`` on a clean clone of commit 5df23b5,
2026-12-26 between 17:32 and 17:55, on an otherwise idle host, extracted
core with its fingers merged and its well junctions, schematic wake path:
rect_core SIGNOFF OPEN (rect_out at slow_cold, 0.6009 V, and rect_out_temps
at tt and 0 C, 1.0917 V, and at ss and 0 C, both out of reach and pending),
skov_harvest SIGNOFF OPEN (rect_out at slow_cold; rect_vdd at slow_cold,
-199.1 mV; model_agree at slow_cold, 6.56 %; main_slope at slow_cold,
-0.416 mV/us; all in ``signoff/pending``), the planted faults caught (3 of 3
in skov_harvest, 1 of 1 in rect_core), 1381 s of wall time and 5918 s
(99 minutes) of CPU on 8 cores, exit status 0. The figures are in the
README's results table, in ``doc/datasheet.md`` and in
``doc/datasheet_table.md``. Every figure matches the CI run of commit 987fc12
(1414 s, 5749 s of CPU) except model_agree at typ, 0.61 % against 0.59 %
there and in the CI run of commit 1b95b5c, with the model bench, the
extraction and the model's inputs unchanged; the cause was not looked into.

Wall time of each run, one thread each, from the first and last file times
of its run folder (CPU time is not kept per run):

.. list-table::
   :header-rows: 1

   * - bench
     - typ
     - slow_cold
     - fast_hot
     - plan's CPU table
   * - top
     - 714 s
     - 796 s
     - 778 s
     - 500 s
   * - rect (skov_harvest)
     - 138 s
     - 132 s
     - 151 s
     - 250 s
   * - rect (rect_core)
     - 138 s
     - 124 s
     - 145 s
     - 250 s
   * - rect (rect_core, rect_out_temps), 0 C and 70 C
     - 129 s, 131 s
     - 126 s, 126 s
     - 135 s, 127 s
     - 250 s
   * - rect_low
     - 114 s
     - 132 s
     - 144 s
     - 250 s
   * - model
     - 108 s
     - 108 s
     - 98 s
     - 250 s
   * - thr
     - 23 s
     - 17 s, and 18.2 s a mismatch sample on average, 25 s at most
       (908 s for 50)
     - 21 s
     - 18 s a run
   * - iq
     - 26 s
     - -
     - 27 s
     - 30 s
   * - on
     - 22 s
     - 19 s
     - 22 s
     - 30 s
   * - ramp
     - 21 s
     - 14 s
     - 22 s
     - 30 s
   * - refloop, qd
     - 4 s, 0 s
     - 3 s, 1 s
     - 2 s, 0 s
     -

The whole run lies inside the plan's CPU total, and no run passes 900 s,
but top and thr pass their budgets per run (``signoff/pending``, ci_cpu and
top_cpu). The CI run of commit 95abd60 on the earlier well ties took
2096 s of wall time and 8520 s of CPU with two long rect runs beside it.

Rectifier at 0 and 70 C
-----------------------

``signoff sim signoff/rect_core.toml rect --corner typ,slow_cold,fast_hot
--at temp=0,70 -j 6`` (the row rect_out_temps), 2026-12-26 between 17:25
and 17:29, extracted core with its fingers merged and its well junctions,
each corner's passives, 350 mV peak at the pump input, 1 uA load and the
1.4 V bench shunt, on the present design (commit 1b95b5c's circuit):

.. list-table::
   :header-rows: 1

   * - process
     - 0 C
     - 70 C
   * - tt, typical passives
     - 1.0917 V (missed)
     - 1.4037 V
   * - ss, slow_cold's passives
     - 0.6009 V (missed, slow_cold)
     - 1.3929 V
   * - ff, fast_hot's passives
     - 1.3954 V
     - 1.4096 V

The same bench at tt and 0 C on commit 3c27be5, whose second wells sat on
the output of the stage two below, read 1.2559 V.

Attempts at tt and 0 C, 2026-12-26 between 16:48 and 17:25, each on a
scratch copy of the schematic (not drawn), with ``signoff sim
signoff/rect_core.toml rect --corner typ --at temp=0 --schematic``. The
whole bench gave 1.0689 V for the design in the macro (1.0917 V extracted)
and 1.3575 V with the second wells two stages down. The quick figures come
from copies of the bench that print STORE at the end of the first settling
at 9.15 MHz, an ideal 348.25 mV peak on the pump input, and stop; that
figure is 1.0672 V for the design in the macro. Quasi-diode eta is
``signoff sim signoff/skov_harvest.toml qd --corner typ,slow_cold,fast_hot
--at temp=0,70 -j 6`` with the same change in the bench, worst of the ten
positions at every crossing, which was at ss and 70 C in every case below.

.. list-table::
   :header-rows: 1

   * - change
     - tt, 0 C
     - eta at ss, 70 C
   * - second diode twice, three times; both diodes twice (whole bench)
     - 0.9604, 0.8556, 0.9376 V
     - not run
   * - second well two stages down, directly
     - 1.3575 V (whole bench)
     - 75.27 %
   * - the same through 40 kOhm, 1 MOhm, 3 MOhm, 10 MOhm (quick)
     - 1.2821, 1.2667, 1.2541 V, not settled
     - 80.07, 88.38, 89.44, 89.91 % (20 kOhm 77.52 %, 100 kOhm 83.24 %,
       300 kOhm 86.24 %)
   * - the same through 40 kOhm with an ideal 5 pF from the well to its
       cathode (quick)
     - 1.3387 V
     - not run
   * - ideal well source 1.3, 1.5, 1.7 stage steps below the cathode; 1.5
       steps behind 0.5 MOhm, 2 MOhm, 2 MOhm with 5 pF (quick)
     - 1.1878, 1.2526, 1.3282 V; 1.1215, 1.1211, 1.1708 V
     - not run
   * - L of the first or second diode from 0.13 to 0.5 um (quick)
     - 1.0442 to 1.0756 V
     - not run
   * - finger width 1 um; 0.5, 0.3, 0.2 um with L = 0.2 and 0.25 um (quick)
     - 1.1195 V; 1.1516, 1.1512, 1.1404 V
     - not run
   * - 0.5 um fingers, L = 0.2 um, 1.5 mm first and 1.0 mm second diodes
       (quick, the best)
     - 1.1565 V
     - not run
   * - 0.5 um fingers, L = 0.2 um, second well two stages down through
       1 and 3 MOhm
     - not run
     - 87.35, 88.37 %

The three attempts are recorded in ``doc/attempts/rect_out_temps/``.

Wells on the cathode and the stage's input
------------------------------------------

The runs that led to the present well ties, 2026-12-26. The sections after
this one ran the earlier ties (stage 1's first well on VSS, the second wells
on the output of the stage two below), unless they say otherwise.

Quasi-diode eta, ``signoff sim signoff/skov_harvest.toml qd --corner
typ,slow_cold,fast_hot`` and the same with ``--at temp=0,70`` (the row
qd_eta_temps), schematic, with position 1 biased as the pump biases stage
1's first diode (anode on VSS, cathode at -100 and +100 mV). Worst eta of
the ten positions with the ladder at 1.2 and 1.4 V and at the corner's vdd,
the worse of anode and cathode, with the bench of commit 2357739 before
(13:10) and after the change (13:47):

.. list-table::
   :header-rows: 1

   * - process, temperature
     - earlier ties
     - present ties
   * - typ (tt, 27 C)
     - 90.51 % (position 1)
     - 97.34 %
   * - slow_cold (ss, 0 C)
     - 92.51 % (position 1)
     - 98.15 %
   * - fast_hot (ff, 70 C)
     - 87.31 % (position 1)
     - 95.66 %
   * - tt, 0 C
     - 92.30 % (position 1)
     - 98.03 %
   * - tt, 70 C
     - 87.42 % (position 1; position 10 89.10 %)
     - 95.79 %
   * - ss, 70 C, slow_cold's passives
     - 75.27 % (position 10)
     - 95.56 %
   * - ff, 0 C, fast_hot's passives
     - 92.15 % (position 1)
     - 97.91 %

The largest substrate current of one diode at rest fell from 5.69 uA to
62 nA at ff and 70 C, and from 4.38 uA to 48 nA at ss and 70 C.

Rectifier on the extracted core with the present ties and the kit's
junctions on the nine ladder wells, ``signoff sim
signoff/skov_harvest.toml rect --corner typ,slow_cold,fast_hot -j 3``,
between 13:20 and 13:24, 160 points a cycle, one pass each:

.. list-table::
   :header-rows: 1

   * - corner
     - vout
     - current delivered
     - RF peak
     - available source power
     - drift
     - earlier ties
   * - typ
     - 1.3877 V
     - 1.149 uA
     - 347.99 mV
     - -7.43 dBm
     - +0.162 mV/us
     - 1.3882 V, -6.64 dBm
   * - slow_cold
     - 0.6009 V
     - 1.000 uA
     - 348.48 mV
     - -7.99 dBm
     - +0.260 mV/us
     - 0.6268 V, -6.96 dBm
   * - fast_hot
     - 1.4096 V
     - 15.04 uA
     - 348.22 mV
     - -6.35 dBm
     - -0.003 mV/us
     - 1.4000 V, -4.48 dBm

The same bench at 320 points a cycle (``--at points=320``, as ``make
run-rect-halving``), between 13:27 and 13:32: 1.3879 V at typ, 0.5979 V at
slow_cold and 1.4096 V at fast_hot, so halving the step moved vout by
+0.2, -3.0 and 0.0 mV. At ss and 70 C with slow_cold's passives
(``--corner slow_cold --at temp=70``), between 13:27 and 13:30, the pump
reaches 1.3929 V and delivers 1.38 uA into the load and the bench shunt.

``make run-pnp``, between 13:27 and 13:33, schematic with the kit's pnpMPA
under every p+ region of the pump: rect at fast_hot reads 1.4045 V with
7.62 uA delivered, and the substrate currents of stages 1 to 5 are -2.10,
0.12, 0.12, 0.12 and 0.12 uA; stage 1's well, which dips below VSS, takes
2.1 uA from the substrate. iq at fast_hot and 1.4 V reads 1.043 uA into
STORE with RF off and a hold-up time of 327 us (6.29 uA and 196 us on the
earlier ties). The target exits with an error, because signoff sim judges
the quiescent row's 250 nA at fast_hot too.

``signoff sim signoff/skov_harvest.toml top --corner slow_cold``, between
13:27 and 13:40, beside the runs above: one release 27.55 us into the run
(12.53 us on the earlier ties), v_gap 1.20 mV, and STORE's slope with the
core on -0.416 mV/us (-0.183 mV/us).

``make run-top-cpu``, between 13:47 and 14:00, alone on the host: 717 s of
CPU at typ, one release 5.30 us into the run, v_gap 0.58 mV and STORE's
slope 2.64 mV/us with the core on (3.59 mV/us on the earlier ties). This run
draws ``doc/top_typ.png``.

``signoff sim signoff/skov_harvest.toml model --corner
typ,slow_cold,fast_hot -j 3``, between 13:43 and 13:46: model_agree reads
0.59 % at typ, 6.56 % at slow_cold and 0.58 % at fast_hot (4.22, 50.89 and
1.05 % on the earlier ties). At slow_cold the model gives -0.4061, 0.1064
and 0.6398 V at 250, 300 and 350 mV against the held core's -0.4110, 0.1139
and 0.6514 V.

Release fed from RF from STORE = 0
----------------------------------

A scratch copy of the top bench (not committed) that starts the approach at
91.5 MHz from STORE = 0 instead of 5 mV below the static release level, and
prints STORE where OUT rises, ``signoff sim signoff/skov_harvest.toml top
--corner typ,slow_cold,fast_hot -j 3`` on that copy, 2026-12-26 between
14:32 and 14:42, extracted core with the present well ties, schematic wake
path, RF at 350 mV peak at the pump input, 1 nF on STORE, the corner's
trimmed code. At fast_hot the macro released 18.8 us after STORE = 0 with
STORE at 1.168 V, above the 1.12 V limit, against 1.059 V on thr's 1 mV/us
ramp and a static level of 1.049 V. At typ and slow_cold the pump did not
bring STORE to release within the approach's 100 us limit, so those corners
have no figure from this run.

Whole runs of 2026-12-25
------------------------

``CI=true HOME= bash .ci/run`` on a clean clone of commit 00d47ec,
2026-12-25 between 14:32 and 15:20, extracted core with its fingers merged
and schematic wake path: rect_core SIGNOFF OPEN (rect_out prints no figure
at slow_cold), skov_harvest SIGNOFF OPEN (rect_out at slow_cold, model_agree
at slow_cold, 12.86 %, and main_slope at slow_cold, -0.243 mV/us, all in
``signoff/pending``), the planted faults caught (3 of 3 in skov_harvest, 1 of
1 in rect_core), 2861 s of wall time and 8610 s (144 minutes) of CPU on 8
cores, exit status 0. Wall time of each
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

Rectifier at every corner
-------------------------

``signoff sim signoff/skov_harvest.toml rect --corner typ,slow_cold,fast_hot
-j 3`` (the benches of commit d1746d4), 2026-12-26 between 02:20 and 02:25,
extracted core with its fingers merged and the kit's well junctions on the
seven ladder wells, 160 points a cycle, on a host shared with seven other
runs. The bench settles the ladder quasi-statically at 9.15 MHz and then at
91.5 MHz, calibrates the source, and runs one pass of 1830 cycles (2 us) at
915 MHz from the last window's cycle means; it keeps the diode-conduction
check and the drift limit of 1 mV/us.

.. list-table::
   :header-rows: 1

   * - corner
     - vout
     - current delivered
     - RF peak
     - available source power
     - drift
     - margin to the corner's STORE
     - passes
   * - typ
     - 1.3882 V
     - 1.169 uA
     - 348.06 mV
     - -6.64 dBm
     - -0.049 mV/us
     - +188.2 mV
     - 1
   * - slow_cold
     - 0.6268 V
     - 1.000 uA
     - 346.96 mV
     - -6.96 dBm
     - -0.021 mV/us
     - -173.2 mV
     - 1
   * - fast_hot
     - 1.4000 V
     - 3.188 uA
     - 348.33 mV
     - -4.48 dBm
     - +0.049 mV/us
     - +0.04 mV
     - 1

797 s of CPU for the three runs with the extraction, 304 s of wall time.
rect_out is met at typ and fast_hot and missed at slow_cold, where the
locked limits hold it out of reach; rect_vdd follows it. The whole run of
commit d1746d4 printed the same figures.

The 250 mV bench, ``signoff sim signoff/skov_harvest.toml rect_low --corner
typ,slow_cold,fast_hot -j 3``, same benches, between 02:25 and 02:30:
0.3896 V at typ (drift +0.127 mV/us), -0.4321 V at slow_cold (+0.018 mV/us;
the pump cannot feed 1 uA at 250 mV even into 0 V) and 1.1094 V at fast_hot
(+0.156 mV/us), each in one pass. The stretch row rect_out_250 is missed at
every corner.

Step check, 320 points a cycle (``signoff sim ... rect --corner CORNER --at
points=320``, as ``make run-rect-halving``), same benches: 1.3876 V at typ
(2026-12-26, ended 02:04, 287 s of CPU), 0.6312 V at slow_cold and
1.3998 V at fast_hot (between 02:20 and 02:27). Halving the step moved vout by
-0.6 mV at typ, +4.4 mV at slow_cold and -0.2 mV at fast_hot. The plan allows
2 mV, so rect_step_check stays open at slow_cold (``signoff/pending``), where
the figure lies 570 mV below its limit. A second halving at slow_cold, 640
points a cycle (``signoff sim`` on a copy of signoff/rect_core.toml with a
150-minute run limit, ``--at points=640``), 2026-12-26 between 04:32 and
04:42, 568 s of CPU: 0.6373 V, 6.1 mV above the 320-point figure, with the
pump input's peak at 347.72 mV against 347.34 mV at 320 and 346.96 mV at
160 points. The steps do not converge there, so the slow_cold
figure carries an uncertainty of at least 10 mV from the step.

Long runs at slow_cold
----------------------

The method's check against long runs at 915 MHz, from starts on both sides
of the bench's figure. ``signoff sim build/long_rect.toml rect --corner
slow_cold --at max_passes=1 --at pass_cycles=54900 --at pass_shift=0.015``
and the same with ``pass_shift=-0.015``, where build/long_rect.toml is a
copy of signoff/rect_core.toml with a 150-minute run limit (a first try
under the 30-minute limit of the configuration ran out at 03:42), 2026-12-26
between 04:07 and 05:09, extracted core with the well junctions, 160 points
a cycle, 3586 and 3520 s of CPU (3700 and 3634 s of wall time). Each run
takes the bench's settle at 9.15 and 91.5 MHz, scales the ladder's cycle
means so that STORE starts 15 mV above or below the settled level, and runs
one pass of 54900 cycles (60 us) at 915 MHz. STORE's mean over successive windows of
2 us:

* from above: 0.6407, 0.6396, 0.6389, ... 0.6329, 0.6328, 0.6327 V, still
  falling by 0.12 mV a window at the end (vout 0.63263 V over the last 300
  cycles);
* from below: 0.6128, 0.6142, 0.6152, ... 0.6247, 0.6249, 0.6251 V, still
  rising by 0.18 mV a window (vout 0.62519 V).

The settled output lies between 0.6252 and 0.6327 V. Continuing each run's
last three windows as a geometric series puts it at 0.6259 V from above and
0.6288 V from below. The bench's 0.6268 V lies inside the bracket and within
2 mV of both continuations, so the cheaper settle stands at slow_cold, within
the uncertainty that the step leaves there (above).

Top from a clean start
----------------------

``signoff sim signoff/skov_harvest.toml top --corner typ,slow_cold,fast_hot
-j 3`` (the benches of commit 0615d5f), 2026-12-26 between 01:25 and 01:42,
extracted core and schematic wake path, 30 points a cycle. The bench
approaches release at 91.5 MHz from a source on the pump's input, hands the
whole state over to 915 MHz 1.5 us before release (``scripts/top_state.py``),
and starts its release-level run, its static-level run and its start state
from STORE = 0. 2773 s of CPU for the three runs, on a host shared with about
five other runs.

.. list-table::
   :header-rows: 1

   * - corner
     - release into the run
     - v_gap
     - store_slope
     - RF peak
   * - typ
     - 4.29 us
     - 0.60 mV
     - 3.59 mV/us
     - 348.23 to 348.71 mV
   * - slow_cold
     - 12.53 us
     - 1.18 mV
     - -0.183 mV/us
     - 348.23 to 348.89 mV
   * - fast_hot
     - 2.29 us
     - 0.61 mV
     - 15.99 mV/us
     - 348.25 to 348.68 mV

At 60 points a cycle, typ, the same bench gave v_gap 0.60 mV and
store_slope 3.61 mV/us (2026-12-26, before 01:23, 1868 s of CPU). A
reference run at slow_cold at 915 MHz throughout from a clean operating
point released 13.46 us into the run, with v_gap 1.13 mV and -0.12 mV/us
(1756 s of CPU); the earlier bench's 33.4 us there came from the node
shunts that source stepping had left in the circuit (``doc/design_notes.rst``,
"Source stepping left shunts for the whole run"). The earlier bench rerun at
typ on the same host took 1181 s of CPU, against 793 s in the CI run of
2026-12-25, so this host ran about 1.5 times slower that night.

Wake benches from a defined start
---------------------------------

``signoff sim signoff/skov_harvest.toml thr --corner slow_cold --samples 4
-j 2``, schematic wake path and extracted core, 2026-12-25 at 21:05 (the
benches of commit bc17e48) and at 21:15 (after the trim trials, thr's ramp and
on's ramp were started from STORE = 0). Before, sample 3 found the operating
points of two trim trials only through ngspice's transient fallback after gmin
and source stepping had failed, and a third through source stepping; the
fallback's end state held VREF at 0.535 V instead of 0.467 V and the
start-up stack's nodes at -0.08 V. After, no operating point of the five runs
needed even gmin stepping. Release 0.98728 V (0.98709 V before) and
hysteresis 177.5 mV at the nominal corner, and 0.97600 to 0.98925 V (0.97584
to 0.98907 V before) over the four samples.

In the whole run of commit d1746d4 (2026-12-26), mismatch sample 5 at
slow_cold stopped on 'timestep too small' at its release edge, so
release_mismatch and hysteresis_mismatch had no value. With thr's truncation
tolerance halved (commit 95abd60):

* ``signoff sim signoff/skov_harvest.toml thr --corner slow_cold --samples
  50 -j 8``, 2026-12-26 between 03:07 and 03:11, 1743 s of CPU for 51 runs
  on 8 cores: release 0.97481 to 1.0014 V (sample 29 lowest), hysteresis
  166.5 to 188.6 mV, codes 2 to 8; nominal 0.98728 V and 177.5 mV, code 5.
* ``signoff sim signoff/skov_harvest.toml thr --corner typ --samples 50
  -j 6`` (the run outside CI that RV4 asks for), 2026-12-26 between 03:12
  and 03:17, 1784 s of CPU for 51 runs beside two long rect runs: release
  0.98452 to 1.0081 V, hysteresis 153.5 to 175.2 mV, codes 5 to 12; nominal
  1.0003 V and 164.3 mV, code 9.

No log of these 102 runs mentions gmin or source stepping, the transient
fallback or 'timestep too small'. On samples 4 and 5 at slow_cold, run alone
as scratch copies, the halved tolerance moved release and hysteresis by less
than 1 uV.

The same benches at typ, run alone before and after the start from STORE = 0
on the same host: thr's ngspice run took 40.1 s and 27.6 s of CPU (the trial
ramps now end at release and thr's ramp spans 120 mV below to 150 mV above
the level found at 35 C and back to 300 mV below it), and on's 50.5 s and
26.9 s (every bench now takes the narrow trials). The figures moved by at
most 0.2 mV: thr 1.0003 V and 164.3 mV, on 0.72 mV, ramp 0.541 V, 37.6 mV,
iq 176.53 nA and 368 us of hold-up.

Trim codes and the header
-------------------------

``make run-trim-codes``, 2026-12-25 between 21:28 and 21:31, schematic wake
path and extracted core, 373 s of CPU for the 16 runs and the extraction,
release at 35 C and typ with each code forced:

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
     - 793.4
     - 816.6
     - 840.1
     - 863.2
     - 887.0
     - 910.1
     - 933.5
     - 956.7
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
     - 980.9
     - 1004.0
     - 1027.4
     - 1050.4
     - 1074.1
     - 1097.1
     - 1120.4
     - 1143.3

The steps run from 22.9 to 24.3 mV, the largest at the carry from code 7 to
8; the span is 187.5 mV below and 162.4 mV above code 8, and hysteresis stays
between 160.4 and 166.5 mV. The release budget of the architecture plan
(Budgets) allows a largest step of 25 mV and asks a span of at least -180
and +160 mV, so trim_step_span is met. After trim the corners use codes 5 to
13 and the 50 samples codes 2 to 12.

``make run-header`` (``signoff sim benches/recorded.toml header detector
--corner typ,slow_cold,fast_hot -j 2``), 2026-12-25 between 21:49 and 21:55
(typ rerun alone at 21:57, see ``doc/design_notes.rst``, "Header sweep
stopped at typ"), schematic wake path and extracted core. The header's chord
resistance at 10 uA, STORE stepped from 1.4 to 0.82 V with the load
connected: 270.7 Ohm at 1.38 V to 882.5 Ohm at 0.845 V at typ, 306.6 to
1436.8 Ohm at slow_cold, and 247 to 491 Ohm down to 0.934 V at fast_hot,
below which the comparator disconnects. The detector model's fit
(``model/detector_fit.py``) took the switch resistance at 1.19 V and 5 mV
above disconnect: ron 355.1 Ohm and vton 0.6117 V at typ, 419.6 Ohm and
0.7069 V at slow_cold, 312.3 Ohm and 0.4943 V at fast_hot. The model's law,
a conductance proportional to STORE - vton, follows the chord within 2.5 %
from 0.85 to 1.39 V at every corner, so detector_ron is closed.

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
signoff/skov_harvest.toml --release`` on the clean clone of commit 95abd60
that CI had just run, 2026-12-26 between 04:01 and 04:29, both at once,
extracted core and schematic wake path.

* rect_core, 04:01 to 04:10, 969 s of CPU: lock, pex, lvs, drc and faults
  pass; spec reads ``OPEN``, 1 of 2 items passed, with rect_out missed at
  slow_cold (0.626798 V) and the note "rect_out is unmet and recorded as out
  of reach: doc/attempts/rect_out/*.rst". The last line:
  ``SIGNOFF OPEN rect_core (not signed off): 5 passed; open: spec; not
  applicable: lef, rebuilt, goals``. The release does not sign the core off:
  the out-of-reach row stands as open, not as passed.
* skov_harvest, 04:01 to 04:29, 7035 s of CPU: lock and faults pass (3 of
  3); spec fails, 14 of 18 items passed, on rect_out, rect_vdd and main_slope
  at slow_cold, which stand as out of reach, and model_agree at slow_cold
  (50.89 %), which does not. The last line: ``SIGNOFF FAIL skov_harvest (not
  signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs,
  reference, rebuilt, goals``.

The release run of 2026-12-25
-----------------------------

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

``signoff sim signoff/skov_harvest.toml model --corner CORNER`` (the bench
``model/bench.py`` of commit 049bd84), 2026-12-25 between 22:31 and 22:41,
on a loaded host. The bench fits the model from quasi-diode sweeps at the
corner, then holds the extracted core, driven by an ideal source, at the
model's output into 1 uA (or at 1.4 V where that is higher). The held runs
now settle in chunks at 9.15 MHz, then at 91.5 MHz, and pass at 915 MHz from
the ladder extrapolated from the last chunks, with an extension pass and a
check that the remaining change is below 1 mV at the output; the delivered
current is the trapezoid integral of the written waveform over whole cycles.
The error is the difference of the delivered currents times the core's
output resistance, against the core's output.

.. list-table::
   :header-rows: 1

   * - corner
     - 250 mV: model, core
     - 300 mV: model, core
     - 350 mV at 1.4 V: model, core
     - err_pct
     - CPU
   * - typ
     - 0.4196 V, 0.4381 V (4.22 %)
     - 1.0870 V, 1.0929 V (0.54 %)
     - 1.375 uA, 1.490 uA (0.66 %)
     - 4.22
     - 152 s
   * - slow_cold
     - -0.5492 V, -0.5693 V (3.53 %)
     - 0.0245 V, 0.0499 V (50.89 %)
     - 0.6956 V, 0.7235 V (3.86 %)
     - 50.89
     - 166 s
   * - fast_hot
     - 1.1479 V, 1.1360 V (1.05 %)
     - 1.3218 V, 1.3141 V (0.58 %)
     - 6.619 uA, 6.478 uA (0.05 %)
     - 1.05
     - 235 s

eta 95.1, 96.6 and 92.6 %; cold start 87.6, 952 and 12.5 us (model). The
bench before this change took 572 s at typ on the same host (354 to 358 s in
the CI run of 2026-12-25).

Long held runs, scratch decks of the bench's held deck at 915 MHz, 160
points a cycle, 40000 cycles, the current integrated over windows of 1000
cycles, 2026-12-25: at slow_cold, 300 mV, held at 24.49 mV, the current
reached 1074.93 nA (+0.11 nA a window at the end), an exponential fitted
over the windows gives 1075.76 nA and the bench 1075.78 nA (0.01 mV at the
output), 1440 s of CPU; at typ, 250 mV, held at 0.4196 V, 1044.74 nA, fitted
1045.69 nA, bench 1046.06 nA (0.15 mV), 1267 s of CPU. ``meas avg`` over the
same typ run read 840 nA over windows of 25 cycles and 993 nA over 100
cycles, so the earlier bench's means were not the delivered current.

At fast_hot the lower carriers are not quasi-static (the settle read
-2344 nA and the 91.5 MHz leg 404 nA against 468 nA at 915 MHz); the bench's
915 MHz pass and its check decide the figure there.

model_agree misses at slow_cold. The absolute error there is 20, 25 and
28 mV at 250, 300 and 350 mV, 2.8 to 3.9 % of the 350 mV output; at 300 mV
the output itself is near 0 V, so the relative error reads 50.9 %.

The earlier bench, in the CI run of 2026-12-25 on a clean clone of commit
00d47ec, held the core for 2400 cycles at 160 points a cycle from the
model's ladder:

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
toward the model's, and their means came from ``meas avg``, so those
errors were neither settled nor bounds. At slow_cold the pump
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
5. 2400 cycles a held run: the figures in the second table (CI).
6. Held references settled at 9.15 and 91.5 MHz and then at 915 MHz, means
   from the integral of the written current, checked against held runs of
   40000 cycles: the first table of this section, 50.9 % at slow_cold.

Quasi-static check, scratch decks, typ, 250 mV peak, the extracted core held
at 1.0 V: 228 nA at 9.15 MHz after 2000 cycles and 223 nA at 915 MHz from
the 9.15 MHz ladder at 160 and 320 points a cycle. Both currents were read
with ``meas avg``, which misreads the mean under the carrier (above), so this
check does not show by itself that the pump is quasi-static at 9.15 MHz.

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
planned +-180 mV. Hysteresis stays between 161 and 166 mV at every code. The
release level at 35 C is linear in the code, as DR4 requires. The budget now
reads 25 mV and -180/+160 mV, which the sweep of 2026-12-25 at 21:28 meets
(section "Trim codes and the header").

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
