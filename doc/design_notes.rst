Design notes
============

Each design failure met while building the macro is kept here with its cause
and its fix. Circuit failures come first, then bench failures.

Rectifier
---------

Diodes sized for slow_cold do not fit
   At ss and 0 C a quasi-diode needs about 45 mm of width for a mean drop of
   0.205 V at 1 uA. With about 1.1 fF/um on the P node, the coupling caps
   would need about 1 nF a stage, some 3 mm2 of MIM. Within the planned
   0.3 mm2 the best trade is 1.5 mm a diode, and the slow_cold output misses
   the specification by far. This stays open in ``signoff/pending``.

Hold caps too small
   With 10 pF hold caps the hold nodes swung in phase with RF through the
   diodes' capacitance, which cost about 0.3 V at typ. The hold caps now equal
   the 44.8 pF coupling caps.

Well on the cathode too weak at typ
   With every well on its cathode the typ output reached only 1.03 V. The
   second diode of each stage now has its well on the stage's input node, one
   stage step lower, which lifts typ to the 1.4 V clamp and keeps qd_eta met.

MIM plate size
   One cap_cmim plate may not exceed 5625 um2 (MIM.g), so each 44.8 pF
   capacitor is six plates.

Match script at high Q
   The quadratic for the series branch lost precision at very high Q and found
   no match. It is now solved for the inductor's reactance.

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

Comparator and load switch
--------------------------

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
