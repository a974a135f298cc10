Design notes
============

Each design failure met while building the macro is kept here with its cause
and its fix. Circuit failures come first, then bench failures.

Rectifier
---------

Diodes sized for slow_cold did not fit
   At ss and 0 C a quasi-diode with L = 0.13 um and every well on its cathode
   needed about 45 mm of width for a mean drop of 0.205 V at 1 uA, some 3 mm2
   of MIM for the coupling caps. Within 0.3 mm2 the first cut's 1.5 mm diodes
   left slow_cold below 0.24 V. Two changes fixed it with the same width: L =
   0.3 um, where the halo leaves the lowest threshold at ss and 0 C, and the
   second well on the output of the stage two below instead of the stage's
   input. The rect bench then printed 1.39 V at slow_cold on the extracted
   core, but that figure came from a floating ladder (below), and the pump
   still cannot hold 1.2 V into 1 uA at slow_cold.

Hold caps too small
   With 10 pF hold caps the hold nodes swung in phase with RF through the
   diodes' capacitance, which cost about 0.3 V at typ. The hold caps were
   raised to the coupling caps' 44.8 pF, and later cut to 22 pF (below).

MIM area over the kit's recommendation
   Six coupling and six hold plates a stage gave the drawn core 298200 um2 of
   MIM, over the recommended total per chip of 174800 um2, and the kit's DRC
   flagged every plate (MIM.gR). Four coupling and three hold plates bring it
   to 173950 um2. On scratch schematic copies at slow_cold the output dropped
   by under 10 mV.

Stage 1's first well below VSS
   With its well on its cathode P, stage 1's first diode pulls its well about
   0.2 V below VSS on each negative half-cycle. With the vertical PNPs in the
   run, that stage drew 5.7 uA from the substrate at fast_hot, and its well
   was moved to VSS, its own anode. That tie failed eta at 70 C (below), and
   the well is back on P1.

Wells that leaked at 70 C
   The qd bench held stage 1's first diode with its cathode on the 0.12 V
   ladder tap and its well 0.22 V below its anode in forward, a bias that the
   pump never applies. Biased as in the pump (anode and well on VSS, cathode
   at -100 and +100 mV), the diode read 87.3 % eta at ff and 70 C, because in
   reverse its well lies 100 mV below its source and the forward body bias
   lowers the threshold. The second diodes, whose wells sat on the output of
   the stage two below, read 75.3 % at ss and 70 C with the ladder at 1.4 V:
   the cathode junction, 0.56 V forward-biased, and its vertical PNP carried
   13 uA out of the cathode, more than the channel's forward current less its
   reverse current. The sign-off corners never ran ss or tt at 70 C. The
   first well of every stage now sits on its cathode P, and the second well
   on the stage's input, one stage step (0.28 V at 1.4 V) below the cathode.
   The worst eta is 95.6 % at ss and 70 C. On the extracted core the rect
   bench reads 1.3877 V at typ (1.3882 V before), 1.4096 V at fast_hot
   (1.4000 V) and 0.6009 V at slow_cold (0.6268 V), and the pump at ss and
   70 C reaches 1.393 V. The delivered current at fast_hot rose from 3.19 to
   15.0 uA, because the shallower wells leak less at 70 C. Stage 1's well
   now lets 2.1 uA in from the substrate at fast_hot with the PNPs, in the
   direction that the diode conducts.

Second diodes too slow at tt and 0 C
   The move of the second wells to the stage's input halved each second
   diode's static forward body bias, and at 0 C, where the threshold is
   highest, the pump at tt fell from 1.2559 V into 1 uA (commit 3c27be5) to
   1.0917 V (extracted). The rect bench ran only at the three sign-off
   corners and did not show it; the row rect_out_temps now runs it at each
   corner's process at 0 and 70 C. On the schematic the well two stages down
   gives 1.357 V at tt and 0 C, but fails eta at ss and 70 C (above). No
   mend was found, and the three attempts are recorded in
   ``doc/attempts/rect_out_temps/``: wider diodes lose more swing to their
   capacitance than their current gains (0.856 to 0.960 V); a resistor in
   the two-steps-down tie lifts the well at 70 C only by passing the
   junction current that eta counts as reverse current (89.9 % at best); and
   narrow, short channels reach 1.157 V on the schematic. The ladder holds
   no node between one and two stage steps below a cathode, where an ideal
   tie at 1.5 steps gives 1.253 V. rect_out at tt and 0 C stands as out of
   reach.

Extracted core too slow to simulate
   Magic extracts each of a diode's 150 fingers as its own device, and a short
   transient ran about 100 times slower than the schematic. The extraction is
   simulated with each diode's fingers merged into one device
   (``scripts/merge_fingers.py``, run by ``make layout``), and every parasitic
   capacitor is kept.

Well junctions missing from the extraction
   Magic's IHP extraction holds no n-well to substrate capacitance, so about
   144 fF of well junction on each well node (the kit's ddnwpsub diode for the
   drawn 1552 um2 well) was not simulated on the extracted core. The rect
   benches now add the kit's junction on each of the nine wells that sit on
   a ladder node (``benches/wells.inc``, 1551.75 um2 and 157.68 um each); the
   well of stage 1's second diode sits on VSS. The L-match was fitted without
   them: with them the rect bench's source needed -6.64 dBm of available
   power for the 350 mV peak at typ, against -8.10 dBm before, and the match
   has not been fitted again. The other benches of the macro still run the
   core without them.

Well on the cathode too weak at typ
   With every well on its cathode the typ output reached only 1.03 V. The
   second diode of each stage then got its well on the stage's input node,
   one stage step lower, later on the output of the stage two below, and is
   now back on the stage's input (above).

MIM plate size
   One cap_cmim plate may not exceed 5625 um2 (MIM.g), so each capacitor is a
   column of 7.5 pF plates of 70 x 71 um.

Match script at high Q
   The quadratic for the series branch lost precision at very high Q and found
   no match. It is now solved for the inductor's reactance.

Match taken from an unsettled pump
   The match script accepted any impedance run, even one whose output was still
   moving. It now stops with an error and writes nothing when the mean output of
   the last 200 cycles differs from that of the 200 before by more than 1 mV/us.
   Started from equal shares of 1.36 V, the revised pump still fell at 1.2 mV/us
   after 3600 cycles, because its settled ladder lies below equal shares; it is
   now started at 1.25 V and rises into the bench shunt.

Two roots that both match
   For a nearly shorted inductive load both roots of the series branch present
   50 ohm. The script takes the smaller inductor, because its series resistance
   is the only loss of an exact match.

Match detuned by the schematic's loads
   The Q = 30 match is sharp, so removing the estimated 1.2 pF of wiring from
   the pump input doubled the source needed for 350 mV peak. The match is now
   computed from the extracted core (``make match`` runs ``make layout`` first).

Rectifier layout
----------------

Via arrays too dense
   Via1 to Via4 arrays of more than three rows and columns need 0.29 um of
   space (V2.b1 and its kin), not 0.22 um. The stacks now use 0.30 um.

Notches at ring corners
   Tap rings drawn as four inset Metal1 sides left 0.1 um notches at the
   corners (M1.b). Each ring layer is now drawn as one frame.

Wake-up divider
---------------

Trim switch resistance
   With 4u/0.5u trim switches each closed switch added about 5 kOhm under body
   bias, which made the 7 to 8 carry step larger than the others. Switches of
   6u/0.2u (lower threshold from the halo) fixed the step.

Gate current of wide switches
   Wider switches made fast_hot worse: the gate current of a closed switch,
   about 58 pA/um2, leaves the string through its trim pin. Short, narrow
   switches keep on-resistance times gate area lowest.

Hysteresis switch leakage
   A 4u/0.5u hysteresis switch leaked 0.5 nA at fast_hot across its segment
   while it should be open, and pulled the release level down by 1.5 mV. A
   1u/2u switch fixed it.

Reference
---------

Line sensitivity
   VREF moved 39 mV between STORE 0.6 and 1.2 V through drain-induced barrier
   lowering in the loop's wide device, even at L = 10 um. A cascode with its
   gate on VREF brought this to 4 mV.

READY that could not see zero current
   A READY detector built from current ratios alone could not tell the zero
   current state from the running one, because the loop forces every copy to
   track. It now compares a replica of the diode device with a replica of the
   degenerated device, which carry equal currents only at zero current.

Narrow ratio devices
   At W = 0.15 um the current per um varied from 0.47 to 4.5 times over
   corners (narrow-width effect). Every ratio device is now built from 1 um
   units.

READY held up at low STORE
   At slow_cold capacitive coupling held the detector node mid-rail at low
   STORE, so READY rose and start-up was blocked. The detector's sense was
   inverted ("high = not ready") and a gate capacitor to STORE holds it high
   until the loop runs.

Gate tunnelling
   A 2 um2 inverter gate leaked about 2.7 nA at fast_hot, held the detector
   node off the rail and caused a 170 nA crowbar current. A small-gate
   inverter replaced it.

Start-up leakage
   A single long start-up device leaked 3 nA into the loop at fast_hot. A
   stack of eight devices leaks 0.13 nA.

Slow settling
   With R2 inside the loop, VREF settled 10 to 25 us after start-up. VREF now
   has its own branch.

Drift at fast_hot
   The hot-side drift at fast_hot was 0.95 mV/K, because the PTAT voltage
   grows faster than temperature there. A shorter VREF diode and 12 % of R1 in
   rppd brought it to 0.67 mV/K.

Ramp-rate offset
   On an 8.5 mV/us ramp VREF ran 8.6 mV high at slow_cold, because the mirror
   gate's capacitance is copied three times into VREF. A thick-oxide gate
   capacitor from STORE to the loop reduces it to about 5 mV; a thin-oxide one
   shifted VREF by 11 mV at fast_hot through tunnelling.

Ramp compensation in depletion
   At ss and 0 C the hv PMOS gate capacitor from STORE to D2 stayed in
   depletion and gave 5.5 fF against the 8 fF that the mirror gate's
   capacitance needs. VREF ran 4.55 mV high at STORE = 0.80 V on the 100 us
   ramp, and ref_startup read 0.811 V at slow_cold. A 2.3 x 2.3 um MIM
   capacitor (8.3 fF at typ, 9.1 fF at wcs, 7.5 fF at bcs) replaces it, and
   ref_startup is 0.745 V at slow_cold.

Comparator and load switch
--------------------------

READY hold invisible to load_off
   With the comparator's READY hold removed, OUT rose to 0.51 V on the
   slow_cold ramp, but the header cannot conduct at the STORE level where
   READY rises there, so VLOAD stayed at 1.9 mV and load_off still passed.
   The ramp bench now prints the highest OUT, and the row ramp_out holds it
   at 0.1 V or below (38 to 56 mV in normal operation, all of it below
   STORE = 0.35 V).

Comparator sink current
   Drain-induced barrier lowering gave the second stage's sink 45 nA in the
   "above" state. Doubling its length brought it to 34 nA.

Break-before-make margin
   With unskewed feedback inverters, at fast_hot the discharge gate crossed
   its threshold up to 0.25 ns before the header drive on a falling EN.
   Skewing the feedback inverters with weak long devices gave at least 1.2 ns.

Floating stack nodes stop the simulator
   The first runs of the whole wake path stopped with 'timestep too small' at
   the release edge, in one of 50 mismatch samples even after the truncation
   tolerance was tightened. The series-stack nodes of the load switch's NAND
   and NOR and of the comparator's hold had no capacitance of their own. Each
   now carries its 0.5 fF wire estimate, and all 50 samples at slow_cold run.

Benches
-------

RF input tied to the STORE ramp
   The first top run read a 0.6 V DC level on RF. The match network and the
   STORE source shared the node name ``src``, so the pump input hung on the
   STORE ramp through the inductor. The match now uses its own nodes
   (``rf_open``, ``rf_feed``).

Vector lost with its plot
   ``let const.start_level = ...`` from inside a transient plot did not reach
   the ``const`` plot when the vector did not exist there yet, and the value
   vanished with ``destroy``. Every vector that a later step reads is now
   created in ``const`` before the runs.

RF peak drifts with STORE
   A 1 % window on the RF peak over the whole top run failed, because the
   pump's input impedance follows STORE, which drops by charge sharing after
   release. The source is set for 350 mV peak in the start state, the window
   (346.5 to 350 mV) is checked at the start of the run, and the peak at the
   end is printed beside it.

Release edge inside a slow ramp
   With a 1 us largest step, ngspice stepped into the comparator's
   regenerative edge and failed to converge. The wake benches now take steps
   of at most 0.2 us and a truncation tolerance of 1; the RF runs, whose step
   is 27 ps, keep the default.

Figure names without the bench
   signoff reads a printed figure by its name alone, so ``qd.eta_pct`` was not
   read. The benches print ``eta_pct``, ``vout`` and so on.

A comparison in ``let``
   ``>`` in an ngspice ``let`` line redirected the output to a file. The
   benches use ``gt``, ``ge`` and ``and``.

Settling search in the rect bench
   Restarting 5 mV below after a rising pass reproduced the same start-up
   transient forever; bounds taken from passes outside the peak window crossed
   each other; and the source rescaling oscillated. A rising pass now resumes
   where it ended, bounds come only from passes inside the window, and the
   log-log slope is updated only between passes that ended close together.

Supply not seen by signoff
   signoff reads only the first word after ``=`` when it looks for ``{vdd}``
   in a deck, so ``{min(1.16 * vdd, 1.39)}`` was taken as not using vdd. The
   expression is now written without spaces.

Leakage outran a soft source at fast_hot
   The first ``on`` bench charged STORE with 1.2 uA behind 1 MOhm. At
   fast_hot the pump's reverse leakage with RF off reaches microamps, so STORE
   never reached release. STORE is now charged from a 1 mV/us ramp behind
   100 kOhm.

RF calibration at fast_hot
   One proportional rescale a pass did not bring the RF peak into its window
   at fast_hot within five passes, because the pump's input loading grows with
   the drive (peak rises only 0.3 times as fast as the source). The top bench
   now rescales by the measured log-log slope.

Floating gates in the top bench's start state
   The first top runs forced OUT and HYSTB low at t = 0 but left the
   comparator's stages free, so the operating point took the "above" decision
   and the comparator released within a nanosecond. The start state now also
   sets both comparator stages to "below threshold".

Loop gain taken at the wrong operating point
   In the first whole run the refloop bench at slow_cold found its operating
   point only through ngspice's transient fallback, with VREF at 0.618 V, not
   the running state's 0.493 V. Without a check the loop gain would have been
   judged there. The mirror gate's nodeset now starts 0.40 V below STORE,
   which reaches the running state at every corner, and the bench stops with
   an error when VREF lies outside 0.35 to 0.55 V.

Sweeps that ran every mismatch sample
   A first ``signoff sim`` sweep of the 16 trim codes also ran the 50 mismatch
   samples of the mismatch rows at each code. The sweep targets now pass
   ``--samples 0``.

Loop gain taken at a transient operating point
   The fixed nodeset of the refloop bench (mirror gate 0.40 V below STORE)
   never gave a direct solution. The operating point came from source
   stepping, and at slow_cold the AC analysis's own operating point came from
   ngspice's 10 us transient fallback, which is not a DC solution, so the loop
   gain read 0.286 instead of 0.345. At ss, 0 C and STORE = 1.4 V no operating
   point was found at all. The bench now starts the reference on a STORE ramp
   and sets the nodesets of the reference's nodes in all three copies from the
   end of that run, and it converges directly at every corner and crossing.

Release edge at slow_cold
   After the MIM capacitor replaced the gate capacitor, the on bench at
   slow_cold stopped on the release edge ('timestep too small' at 403.5 us),
   and one of 50 thr samples did the same. A gmin of 10 pS in the ramp, thr,
   on and top benches lets Newton through, and no printed figure moved. An
   ideal capacitor or 1 kOhm in series with the MIM also passed, a kit rppd
   in series did not, and the cause is not known.

Trim trials started above 0.6 V
   Trim trials started at 0.85 or 0.90 V sometimes found their start state
   only by source stepping. Their release then read 1.2 to 11 mV off, and one
   stopped on the release edge. Narrow trials (thr and top) therefore start at
   0.6 V, rise fast to 0.85 V and then at 1 mV/us to 1.15 V.

Rectifier figure set by the time step
   At 40 points a cycle gear's damping in the Q = 30 match and in the diodes'
   short conduction peaks moved the pump's settled output by tenths of a volt
   at slow_cold. The rect bench runs at 160 points a cycle and its step is
   checked by halving at every corner.

Settling search that never settled
   Passes restarted from a scaled ladder profile bounced around the settled
   level at slow_cold. The ladder's shape relaxes over tens of microseconds,
   the RF peak at a fixed source moved by several percent with the pump's
   state, and near the bench shunt's knee the drift is far from linear in
   the level. The bench now holds the pump input's fundamental with a slow
   loop at the source, continues from a pass's end while more than two nodes
   still fall, and brackets the settled level between rising and falling
   passes.

Control-language conditions that ngspice misread
   ``if (a ge b) and (vecmax(v(node)) gt 0.5)`` was read as one vector name,
   so top's run never ended early, and ``$&`` of an index above a million
   printed six digits and cut vector slices short. Such values are now taken
   into vectors first, and slices use the vector's name.

Operating point lost to the source's loop
   With a demodulating level loop at the RF source in every wake bench, the
   operating point at slow_cold with STORE 5 mV below release failed gmin
   stepping and came from source stepping, even with the loop's gain at zero.
   That state held the comparator: it did not release on a 0.1 mV/us ramp
   ending 10 mV above its static level, and the top bench did not release in
   30 us. With either the loop or its demodulator removed the operating point
   converged directly. The wake benches now drive RF from a plain source whose
   amplitude is a node that top moves every microsecond (alter), and only the
   rect bench keeps the loop.

Calibration at another step than the run
   The top bench's calibration runs took the netlist's truncation tolerance
   of 1 after each reset, and so twice the points a cycle of the main run,
   whose peak then read 1 % lower. The calibration now sets the RF runs'
   tolerance after each reset.

Probes through an extracted cell
   Once rect_core was simulated from its extraction, the wake benches' probes
   of the pump's P nodes (xdut.xrect.xs1.p) named nets that no longer existed,
   because the extracted cell is flat. The P nodes are now ports of
   pump_stage with the names P1 to P5 in rect_core, which the schematic and
   the extraction share.


A 350 mV check in the 250 mV bench
   The rect bench's check that the pump reaches the corner's STORE level
   lives in rect.inc, which rect_low shares. In the CI run of 2026-12-25 it
   voided rect_low at fast_hot, which had settled at 1.173 V against the
   corner's 1.4 V, so the stretch row printed no figure there. The
   specification asks that level at 350 mV alone: rect.sp now sets
   check_vdd=1 and rect_low.sp check_vdd=0.

Model swing taken at the P nodes
   The first model gave each diode the P node's share of RF (0.92 to 0.94),
   and at 250 mV peak and 1.0 V it delivered 367 nA where the extracted core
   delivered 223 nA. The static nodes take part of the swing through the
   diodes' capacitance, so the swing across each diode is smaller (0.85 to
   0.95). The bench now takes the swing across each diode from an AC run of
   the extracted core with every ladder node free, and the model delivered
   230 nA at the same point.

Initial conditions with uic through a MIM capacitor
   Held runs of the core started with uic collapsed their ladder within a few
   cycles: the kit's cap_cmim has an internal node behind its 55 mOhm series
   resistor, which uic starts at 0 V, so every P node was pulled to ground.
   The held runs now start from .ic without uic, so that the operating point
   sets every internal node.

A floating ladder in the rect benches
   The rect benches start the ladder at a share of STORE and printed a figure
   once every node ended a pass above its start. Where that start lies above
   the settled output, the bottom diodes stop conducting, the lower nodes
   float, the upper stages pump from them, and every node can rise for tens
   of microseconds. rect printed 1.387 V at slow_cold from such a ladder (P1
   at 0.37 V, where a pumping ladder holds it near 0.09 V). Runs of 60 us from
   an ideal 350 mV source into 1 uA fell from both 1.0 V and 1.3 V, through
   0.89 and 1.07 V, and the model settles at 0.70 V, so the pump misses 1.2 V
   at slow_cold. The bench now also requires every diode to be forward-biased
   at least once in the pass's last window, and restarts a floating ladder
   100 mV lower with a linear profile.

Junction fit under the planted fault
   With the well tied to the anode inside qdiode, the sweep's well terminal
   carries no current and the junction fit failed, so the fault stopped the
   model bench instead of moving its figure. A well that no junction reaches
   now fits as no junction, and the fitted eta falls to 88.3 % at typ.

Model decks at the default temperature
   The model's thermal voltage is the simulator's, and the model decks set no
   temperature, so at slow_cold and fast_hot the laws fitted at 0 and 70 C
   ran at 27 C. At fast_hot the well junctions then carried about 50 times
   their current and the model read 0.99 V where the core gave about 1.19 V.
   The model decks now carry the corner's .temp, and fast_hot agrees within
   1.1 %.

Planted fault that stopped the model bench
   The second entry of the planted fault (the quasi-diode's well on its
   anode) first targeted the model bench. Under the patch, signoff refused
   the bench's extracted rect_core, because it no longer matched the patched
   schematic, so the bench printed nothing and the fault was not counted as
   caught. The sweeps and the fit now also run as a bench of their own,
   model_fit, which lists only qdiode, and the row model_eta reads its eta.

Datasheet on its first whole run
   scripts/datasheet.py had been tested only on runs written here, and the
   CI run of 2026-12-25 (commit 00d47ec) stopped it three times. The model
   bench's curve runs down to -1.50 V at 150 mV peak, slow_cold (an ideal
   1 uA sink below what the pump can feed), and its I-V sweep reaches 66 mA
   at +0.3 V, fast_hot, where the wells two stages down let the junctions
   conduct; both lay outside the unit checks, which now take -2 to 2 V and
   -1 to 1 A. signoff words a printed stretch row "measured", which the
   status reader did not know. And signoff keeps no figure at all of a row
   one of whose runs printed none, so rect_out read "not measured" at every
   corner; the datasheet now takes the rect benches' rows from each corner's
   log and says so. The test run's files follow signoff's wording now.

Operating point of a mismatch sample left to ngspice's fallback
   In the CI run of 2026-12-25, thr's slow_cold sample 3 found the operating
   points of two trim trials only through ngspice's transient fallback after
   gmin and source stepping failed. The trials started at STORE = 0.6 V with
   the comparator and the ladder set by ``.ic`` and the reference's nodes
   free, and at 0.6 V the beta multiplier has both its zero-current and its
   running state. Rerun, the fallback's end state held VREF at 0.535 V
   instead of the running 0.467 V and the start-up stack's nodes at -0.08 V,
   which no DC solution has. Every trim trial, thr's ramp, on's ramp and
   top's release-level runs now start from STORE = 0, where every node of the
   macro is at 0 V and the operating point is found directly, and reach their
   ramps through a lead-in of 30 us. No log of 51 runs at typ or 51 at
   slow_cold (2026-12-26) mentions gmin or source stepping since, and no
   figure moved by more than 0.2 mV.

Release edge of a mismatch sample at slow_cold
   With the new start, mismatch sample 5 at slow_cold stopped on 'timestep
   too small' at STORE on its release edge, 110 us into thr's ramp, in the CI
   run of commit d1746d4, so release_mismatch had no value. A maximum step
   of 0.1 us instead of 0.2 us let it through, and so did a truncation
   tolerance of 0.5 instead of the fixture's 1; the step moved samples 4 and
   5 by up to 0.15 mV at 0.5 us, the tolerance by less than 1 uV. thr now
   runs at a tolerance of 0.5, and all 50 samples at slow_cold and at typ
   run through.

Persistence check moved by a bench parameter
   With the VREF check at 99 us instead of 199 us, iq stopped on it: VREF
   moved by 3.2 uV, because the hold-up run had left feed_stop at 100 us, so
   that the second check still had the feed on. iq now takes the feed off
   before the check, which then runs as the first did.

Header sweep stopped at typ
   The header sweep's first run at typ (2026-12-25, 21:50) stopped on
   'timestep too small' at STORE, 46 us into a run at 35 C; its 10 and 20 uA
   probe then stepped in 0.1 us. With edges of 1 us the sweep ran through at
   every corner. The cause was not isolated further.

A check that voided the slow_cold figure
   The rect bench printed an Error when the pump did not reach the corner's
   STORE level, and signoff then kept no figure of the run, so rect_out at
   slow_cold read "not measured" although the bench had settled at 0.627 V.
   The bench now prints the margin as the figure vdd_margin_mv, which the
   project's row rect_vdd holds, and rect_out keeps its figure.

Well junctions that stopped the simulator
   The kit's ddnwpsub card on the pump wells stopped the rect bench on
   'timestep too small' whenever a well node swung below the substrate:
   ngspice-45 evaluates a sidewall depletion charge wrongly beyond fc * php
   of forward bias (0.26 V here). ``benches/wells.inc`` writes the sidewall
   and corner charges as area junctions with the same values, grading and
   potential, and keeps the kit's currents.

Means read by meas avg under the carrier
   The model bench's held references first took their means with ``meas
   avg`` over windows of whole cycles. Under the carrier's displacement
   current that read 840 nA over windows of 25 cycles and 993 nA over 100
   cycles where the trapezoid integral of the written waveform gave 1040 nA,
   one typ run at 250 mV. The held runs now integrate the written current
   themselves, and the 12.9 % of the earlier bench at slow_cold was neither
   settled nor an upper bound.

Source stepping left shunts for the whole run
   Where ngspice found a top run's operating point only by source stepping,
   the 10 pS node shunts of that search stayed in the circuit for the whole
   transient: the reference alone read 0.70747 V after source stepping
   against 0.71149 V found directly, and a scratch deck with gshunt = 1e-11
   reproduced 0.70747 V. The earlier top run at slow_cold released 33.4 us
   into the run for that reason; from a clean operating point it released at
   13.46 us. top's runs now start from STORE = 0.

Approach to release at 9.15 MHz
   A top bench that approached release at 9.15 MHz released 18.1 us into the
   run at slow_cold, against 13.0 us at 91.5 MHz and 13.5 us at 915 MHz
   throughout, so the pump at 9.15 MHz does not stand for the pump at
   915 MHz there. The bench approaches at 91.5 MHz and
   hands over to 915 MHz 1.5 us before release.

