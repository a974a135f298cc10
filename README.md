# SKOV-HARVEST

SKOV-HARVEST is the RF energy-harvesting front end of a batteryless 915 MHz
sensor tag on IHP SG13G2. A five-stage Dickson pump of PMOS quasi-diodes
rectifies the matched antenna signal into the storage node STORE. A nanoamp
wake-up path watches STORE and switches the sensor core's rail VLOAD on
through an hv PMOS header once STORE can carry it. The macro has one supply,
STORE, and no clocked logic.

```
 50 ohm   L-match     +-----------+  STORE (1 nF external)          +-------------+
 source --(Q=30 L)--RF| rect_core |--+------------------------+---->| load_switch |--> VLOAD
           off chip   +-----------+  |                        |     +------^------+    (100 pF + core)
                                     v             HYSTB      |            | EN = OUT
                               +----------+<----------------+ |            |
                     T[3:0] -->| wake_div | TAP  +----------+-+------------+
                               +----------+----->| wake_cmp |
                                                 +----^-----+
                                          VREF, NBIAS |  READY
                                                +----------+
                                                | wake_ref |
                                                +----------+
```

## Results

The rectifier core is drawn (`layout/rect_core.py`) and every rectifier
figure comes from its extracted netlist, with the kit's well junctions added
on the pump wells. The wake path is simulated from its schematic, with the
extracted core inside the macro. The table gives the figures of the whole
sign-off run in CI of 2026-12-26 (`.ci/run` on a clean clone of commit
5df23b5, `doc/runs.rst`). Only `SIGNOFF PASS` is signed off: that run ended
`SIGNOFF OPEN` for both configurations, with the items below listed in
`signoff/pending`. [doc/datasheet.md](doc/datasheet.md) is generated from the
same run.

| row | limit | view | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| rect_out | at least 1.2 V | extracted | 1.388 V | 0.601 V | 1.410 V | missed at slow_cold, out of reach (four designs recorded); also missed at tt and 0 C (rect_out_temps) |
| rect_out_250 (stretch) | at least 1.2 V | extracted | 0.369 V | -0.398 V | 1.262 V | missed at typ and slow_cold |
| qd_eta | at least 90 % | schematic | 97.3 % | 98.1 % | 95.7 % | met |
| release (1 mV/us ramp) | 0.88 to 1.12 V | schematic wake path, extracted core | 1.000 V | 0.987 V | 1.059 V | met |
| release_mismatch, 50 samples (1 mV/us ramp) | 0.88 to 1.12 V | schematic wake path, extracted core | | 0.975 to 1.001 V | | met |
| hysteresis (1 mV/us ramp) | 80 to 220 mV | schematic wake path, extracted core | 164 mV | 178 mV | 162 mV | met |
| hysteresis_mismatch, 50 samples (1 mV/us ramp) | 80 to 220 mV | schematic wake path, extracted core | | 166 to 189 mV | | met |
| quiescent | at most 250 nA | schematic wake path, extracted core | 140.4 nA | | | met |
| load_off | at most 0.1 V | schematic wake path, extracted core | 0.04 mV | 0.05 mV | 0.06 mV | met |
| ref_startup | at most 0.8 V | schematic wake path, extracted core | 0.541 V | 0.745 V | 0.578 V | met |
| ref_loop | at most 0.8 | schematic | 0.344 | 0.346 | 0.313 | met |
| load_on | at most 50 mV | schematic wake path, extracted core | 0.72 mV | 1.08 mV | 0.50 mV | met |
| main | one release | schematic wake path, extracted core | 1 | 1 | 1 | met |
| main_typ | at most 50 mV | schematic wake path, extracted core | 0.58 mV | | | met |
| model_agree | at most 5 % | model against extracted | 0.61 % | 6.56 % | 0.58 % | missed at slow_cold |
| model_cold_start (stretch) | printed | model | 102 us | 1217 us | 15.0 us | printed |
| iq_hot (own, stretch) | at most 1000 nA | schematic wake path, extracted core | | | 607 nA | met |
| qd_eta_temps (own) | at least 90 % at 0 and 70 C | schematic | 95.8 % | 95.6 % | 95.7 % | met |
| rect_out_temps (own) | at least 1.2 V at 0 and 70 C | extracted | 1.092 V | 0.601 V | 1.395 V | missed at tt and 0 C and at ss and 0 C, out of reach (three and four designs recorded) |
| model_eta (own) | at least 90 % | model | 97.3 % | | | met |
| main_slope (own) | at least 0 mV/us | schematic wake path, extracted core | 2.64 | -0.42 | 18.3 | missed at slow_cold, out of reach (four records) |
| rect_vdd (own) | at least -10 mV | extracted | +188 mV | -199 mV | +9.6 mV | missed at slow_cold, out of reach (follows rect_out) |
| ramp_out (own) | at most 0.1 V | schematic wake path, extracted core | 38 mV | 52 mV | 45 mV | met |

qd_eta_temps and rect_out_temps run each corner's process and passives at
0 and 70 C; their columns give the worse of the two temperatures.

The pump misses 1.2 V into 1 uA at slow_cold: it settles at 0.601 V there,
below the release level, so the whole macro's STORE falls at 0.42 mV/us with
the core on (main_slope), toward the disconnect level. No design inside the
kit's recommended MIM total reaches 1.2 V at ss and 0 C; the four designs
tried are recorded in `doc/attempts/rect_out/`, and the locked limits hold
the row out of reach. rect_out also misses at tt and 0 C: the pump gives
1.092 V into 1 uA there (rect_out_temps, extracted), because each second
diode's well sits one stage step below its cathode and the threshold is
highest at 0 C. A well two steps down reaches 1.36 V there on the schematic
but fails quasi-diode eta at ss and 70 C, and the three designs tried are
recorded in `doc/attempts/rect_out_temps/`. At 70 C the pump reaches 1.393 V
(ss), 1.404 V (tt) and 1.410 V (ff), and at ff and 0 C 1.395 V. At 250 mV
the pump reaches 0.37 V at typ and cannot feed 1 uA at all at slow_cold.

The rect benches settle the ladder at 9.15 and then 91.5 MHz, calibrate the
source and run one pass of 2 us at 915 MHz, and print a figure only from a
pass in which every diode conducted and STORE drifted by less than 1 mV/us.
Halving their step of 160 points a cycle moved the output by 0.2 mV at typ,
0.0 mV at fast_hot and 3.0 mV at slow_cold (recorded runs, extracted), where
the plan allows 2 mV, so that item stays open at slow_cold. At typ and
fast_hot the output sits on the knee of the 1.4 V bench shunt.

Available source power for 350 mV peak at the pump input, from the rect
bench of the same run: -7.43 dBm at typ, -7.99 dBm at slow_cold and
-6.35 dBm at fast_hot. The L-match loses 11.5 dB, because the pump's input
is 0.063 - j18.3 ohm at typ (extracted, `make match`, on the earlier well
ties and without the well junctions, which the match has not been fitted to)
and the inductor's Q is 30. With RF off at fast_hot and 1.4 V the pump leaks
0.61 uA back from STORE, so the 1 nF store carries the 1 uA core for 383 us
(370 us at typ) after the feed stops (iq bench, same run).

CI's whole run took 1381 s of wall time and 5918 s (99 minutes) of CPU on
8 cores, on an otherwise idle host. top took 714 to 796 s a corner against
the plan's 500 s (`signoff/pending`, ci_cpu and top_cpu).

![STORE, VLOAD and OUT through release](doc/top_typ.png)

The whole macro from RF at typ (extracted core, `make run-top-cpu`,
2026-12-26): STORE starts 5 mV below its static release level, the
comparator releases after 5.3 us, charge sharing into the 100 pF load drops
STORE by 85 mV, and VLOAD follows STORE within 1 mV while the pump recharges
both at 2.6 mV/us.

![Release level against trim code](doc/trim_codes.png)

Release level at 35 C against trim code at typ (schematic, `make
run-trim-codes`, 2026-12-25, first-cut wake path; the divider has not changed
since).

![Release and disconnect levels against temperature](doc/release_temp.png)

Release and disconnect levels at typ, trimmed at 35 C (schematic wake path,
extracted core, `make run-release-temp`, 2026-12-25): the release level
moves by -15 mV to 0 C and +23 mV to 70 C.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is written by
`scripts/datasheet.py` (`make datasheet RUN_NAME='...'`) from the whole
sign-off run in `build/signoff`, with every row at every corner, its view and
the figures that are no rows. The plots are drawn by `scripts/plots.py`
(`make plots`) from the recorded runs and from the model bench of the last
whole run. `make fresh-datasheet RUN_NAME='...'` makes a whole sign-off run
first (as `make test`, about 35 minutes on 8 cores) and then both.

## Model

`model/rectifier.va` is the pump averaged over the RF cycle: each quasi-diode
carries the mean of its channel and well-junction currents over one cycle of
the swing across it, and the ladder nodes are the model's nodes, with the
capacitances of the extracted core. `model/fit.py` fits the channel law
(EKV's interpolation of weak and strong inversion) for the two ways that a
well is tied, and the junction law, from quasi-diode sweeps at the corner.
The swing across each diode and the node capacitances come from AC runs of
the extracted core. `model/detector.va` is the wake path as a comparator
whose hysteresis is a tanh loop on an internal node, with levels, quiescent
current and switch resistance from a sweep of the wake path
(`model/detector_fit.py`). The model bench (`model/bench.py`) runs all of
this at each corner, compares the model with the extracted core at 250, 300
and 350 mV peak, and prints the model's cold-start time into 1 nF at 350 mV
peak. The held core settles at 9.15 and 91.5 MHz and then at 915 MHz, and its
current is the integral of the written waveform. In the CI run of 2026-12-26
the model agreed with the extracted core within 0.61 % at typ and 0.58 % at
fast_hot. At slow_cold the pump cannot feed 1 uA at 250 mV even into 0 V;
the model is within 5 to 12 mV of the core at each level there, but at
300 mV the core's output is 0.114 V, so the relative error reads 6.56 % and
model_agree stays open (`doc/runs.rst`, "Wells on the cathode and the
stage's input").

![Rectifier output against RF peak, model and extracted core](doc/rect_model.png)

Rectifier output into 1 uA against RF peak at the pump input, the model's
line and the extracted core's points at 250, 300 and 350 mV (model bench of
the CI run of 2026-12-26, commit 5df23b5). The bench's load is an ideal
1 uA sink, so below 0 V the pump cannot feed 1 uA even into 0 V.

![Cold start into 1 nF at 350 mV peak, model](doc/cold_start.png)

The model's cold start from 0 V into 1 nF at 350 mV peak (same run): the
wake path releases after 102 us at typ and 15 us at fast_hot. At slow_cold it
releases after 1217 us, the 1 uA core then pulls STORE down to the disconnect
level, and the rail cycles on and off, because the pump cannot carry the
core there. At fast_hot the model's STORE settles at 2.08 V, above the
specified 0 to 1.4 V: the macro has no over-voltage shunt yet, so the tag
must keep STORE within its range.

## Layout

![rect_core layout](doc/rect_core_layout.png)

The core is drawn by `layout/rect_core.py` with the kit's PCells: five
identical stages of 150 um pitch, each with its two quasi-diodes in their own
n-wells inside n+ strap rings and p+ guard rings, a column of four coupling
plates and one of three hold plates above them, and five TopMetal2 branches
of equal length (346 um) that feed RF to the stages. `make layout` writes
build/gds/rect_core.gds and its extraction; no GDS is committed. signoff's
figures from the whole run: 327757 um2 of area and 3398 fF of wiring
capacitance. The 35 plates hold 173950 um2 of MIM, under the kit's
recommended total per chip of 174800 um2 (MIM.gR), which leaves almost none
for the rest of the tag.

`make rule-margins` measures two of the kit's rules on the drawn core with a
script of the project's own (`scripts/rule_margins.py`); signoff's DRC stays
the gate. On the core no N+ area lies outside an n-well, so LU.b has nothing
to measure. The smallest spaces beside wide lines are 0.70 um on Metal1
(rule 0.22 um, margin 0.48 um), 1.50 um on Metal3 (0.24 um, margin 1.26 um)
and 3.0 um beside Metal5 wider than 10 um (0.6 um, margin 2.4 um); Metal2,
Metal4 and TopMetal2 have no neighbour within the rule's reach, and the
kit's deck has no wide-line rule for TopMetal1 (run of 2026-12-25).

## Running it

You need ngspice 45, OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout and Magic
as the kit's decks use them, `signoff`, which this project needs and does not
contain, and python3 with venv. Only a `SIGNOFF PASS` verdict is signed off;
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

From the project's root:

```
make typ     # sets up Python, draws the core and runs the whole macro at typ (about 13 minutes)
make test    # unit tests, then signoff run on every configuration (what CI runs)
```

CI runs `.ci/run`, which installs what it uses, calls `make test` and prints
the open items, its wall time and its CPU time. The run of 2026-12-26 on a
clean clone of commit 5df23b5 (`doc/runs.rst`) took 1381 s of wall time and
5918 s (99 minutes) of CPU on 8 cores of an otherwise idle host.

## Ports

| port | direction | function |
|---|---|---|
| RF | input | pump input, fed from the antenna through the off-chip L-match |
| STORE | supply | storage node and the macro's only supply, 0 to 1.4 V, 1 nF off chip |
| VLOAD | output | the sensor core's rail, switched from STORE |
| T0 to T3 | input | static trim straps, tied to STORE (one) or VSS (zero); T0 is the least significant |
| VSS | ground | substrate and ground |

## Blocks

Every block is one hand-written SPICE subcircuit in `cells/`, with the reason
for each size beside the device.

| block | file | what it does |
|---|---|---|
| qdiode | `cells/qdiode.spice` | one lv PMOS, diode-connected, in its own n-well |
| pump_stage | `cells/pump_stage.spice` | two quasi-diodes, 30 pF coupling and 22 pF hold capacitors |
| rect_core | `cells/rect_core.spice` | five pump stages in series |
| wake_ref | `cells/wake_ref.spice` | nanoamp beta-multiplier reference with static start-up, VREF, NBIAS and READY |
| wake_div | `cells/wake_div.spice` | 22 MOhm rhigh divider with four trim segments and one hysteresis segment |
| wake_cmp | `cells/wake_cmp.spice` | two-stage comparator, held at "below threshold" while READY is low |
| load_switch | `cells/load_switch.spice` | hv PMOS header, load discharge and break-before-make drivers |
| skov_harvest | `cells/skov_harvest.spice` | the macro |

Each quasi-diode is 1.5 mm wide at L = 0.3 um, where the halo leaves the
lowest threshold at ss and 0 C, and its n-well is biased from the pump
ladder. The first diode of a stage has its well on its cathode, which lowers
its threshold while it conducts and leaves Vgs = Vbs = 0 in reverse. In
stage 1 that cathode dips below VSS on each negative half-cycle, so the well
takes current from the substrate there (2.1 uA at fast_hot, schematic with
the kit's vertical PNPs, `make run-pnp`). The second diode has its well on the stage's
input (VSS in stage 1), a static forward bias of one stage step that lowers
its threshold further. That is too little at tt and 0 C, where the pump
gives 1.092 V into 1 uA. A well on the output of the stage two below would
forward-bias the cathode junction by 0.56 V at 1.4 V, and with its vertical
PNP that junction cuts eta to 75 % at ss and 70 C (`doc/design_notes.rst`).

## Operation

From STORE = 0 the header is off because its gate follows STORE, and the
discharge transistor holds VLOAD low. The reference starts from a static path
and raises READY once its loop carries current. Until then the comparator is
held at "below threshold". The comparator releases when the divider's tap
crosses VREF on a rising STORE. OUT then turns the discharge off before the
header turns on, and HYSTB shorts the hysteresis segment, which lowers the
disconnect level to about 85 % of the release level. Charge sharing from the
1 nF store into the 100 pF load drops STORE by about 9 %, which stays inside
the hysteresis, so the switch-on cannot chatter.

The release level is set per part with the four trim straps, which add equal
steps of about 23 mV at the release level. The code is found at 35 C by the
benches' trim search (`benches/ctl/trim.ctl`), which keeps the code whose
release on a 1 mV/us ramp lies nearest to 1.00 V.

The release level is measured on a 1 mV/us ramp. On a faster rise the
divider and the comparator lag, so the release is higher. Fed from RF at
350 mV peak into 1 nF at fast_hot, the macro releases above 1.12 V (at
1.168 V, 18.8 us after STORE = 0, a recorded run in `doc/runs.rst`).

The macro has no logic. The trim pins are static straps that short resistor
segments directly, and the comparator's hold and the load switch's
break-before-make are transistor circuits that every bench simulates at each
corner. The logic checks of the specification (a self-checking bench, a reset
test in Icarus, the OpenROAD flow and its slack, a planted logic fault)
therefore have nothing to judge.

## Benches

The benches in `benches/` are plain ngspice decks run by `signoff`, which
supplies the models, corner, temperature and mismatch seed. Some decks
include control files from `benches/ctl/`, which `signoff` reads in, so run
them through `signoff sim` rather than by hand:

```
signoff sim signoff/skov_harvest.toml thr --corner typ
```

| bench | what it runs |
|---|---|
| qd | DC at +-100 mV across each of the ten diode positions, ladder at 1.2 and 1.4 V as in the pump and stage 1's first diode with its anode on VSS, with the kit's vertical PNP under each p+ region; eta from the worse of anode and cathode, well and substrate currents printed |
| rect, rect_low | source, L-match and extracted core into 1 uA and the 1.4 V bench shunt at 350 and 250 mV peak, 160 points a cycle, in passes from a settled ladder; the source's loop holds the pump input's fundamental |
| thr | trim search at 35 C, then STORE 0.6 to 1.3 to 0.6 V at 1 mV/us |
| iq | trim, then the released macro at the corner's STORE with the core idle and RF off, then the hold-up time once the feed stops |
| ramp | trim, then STORE 0 to 0.85 V in 100 us through 1 kOhm; prints the highest VLOAD and the highest comparator OUT |
| refloop | the reference loop broken at the mirror gate, AC, from a start-up run's operating point |
| on | trim, then STORE charged through release at about 1 mV/us by a soft source, core at 1 uA |
| top | trim and the static release level, then the whole macro from RF at 350 mV peak with STORE 5 mV below it, an RF-off control run from the same start, and STORE's slope with the core on |
| model | quasi-diode sweeps, the fit, the wake-path sweep and the Verilog-A model, then the extracted core held at the model's output at 250, 300 and 350 mV peak; prints model.err_pct, model.eta_pct and model.t_cold_us |
| model_fit | the model's quasi-diode sweeps and fit alone, with no extracted core; prints the fitted laws' eta |

The rows `iq_hot`, `qd_eta_temps`, `main_slope`, `rect_vdd`, `ramp_out` and
`model_eta` are the project's own (`signoff/skov_harvest.toml`), as are the planted faults: a
quasi-diode's well on its anode (fails qd_eta, and model_eta on the fitted
laws of model_fit, a bench without the extracted core, which no longer
matches a patched schematic), the comparator's READY hold dropped (fails ramp_out), and one
stage's well strapped to the wrong node in the layout (fails LVS, in
`signoff/rect_core.toml`). `scripts/pnp_variant.py` (`make
run-pnp`) writes the schematic with the pump's vertical PNPs for recorded
runs outside CI.

Every bench that passes through release measures VREF at code 8 and 35 C
before the trim search and again at its end, and stops with an error if the
value moved, which would mean that the mismatch sample changed within the run.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the test or run that checks each.
- `doc/design_notes.rst`: design failures met while building the macro, with cause and fix.
- `doc/runs.rst`: runs made outside CI, with their commands, corners and dates.
- `signoff/pending`: every row that is not met and every part that is not built yet.
