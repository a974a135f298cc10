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

All figures come from the schematic (no block is drawn yet) in the whole
sign-off run `signoff run signoff/skov_harvest.toml`, started 2026-12-24 at
23:55 UTC, unless the row says otherwise. The model has not been built, so no
figure comes from it. `signoff/pending` lists every miss.

| row | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| rect_out: output into 1 uA at 350 mV peak | >= 1.2 V | 1.397 V | below 0.24 V (see note) | 1.417 V | missed at slow_cold |
| rect_out_250: the same at 250 mV peak (stretch) | >= 1.2 V | 0.49 V (see note) | none printed | 1.392 V | stretch |
| qd_eta: quasi-diode eta at +-100 mV | >= 90 % | 96.0 % | 97.3 % | 93.8 % | met |
| release: release level after trim | 0.88 to 1.12 V | 1.000 V | 0.987 V | 1.058 V | met |
| release_mismatch: 50 samples, slow_cold | 0.88 to 1.12 V | | 0.975 to 1.000 V | | met |
| hysteresis | 80 to 220 mV | 164 mV | 178 mV | 162 mV | met |
| hysteresis_mismatch: 50 samples, slow_cold | 80 to 220 mV | | 168 to 189 mV | | met |
| quiescent: current at 1.2 V, core idle, RF off | <= 250 nA | 154 nA | | | met |
| load_off: highest VLOAD on the 0 to 0.85 V ramp | <= 100 mV | 0.04 mV | 0.05 mV | 0.06 mV | met |
| ref_startup: STORE where the reference has settled | <= 0.80 V | 0.541 V | 0.811 V | 0.576 V | missed at slow_cold |
| ref_loop: reference loop gain | <= 0.8 | 0.347 | 0.286 | 0.315 | met |
| load_on: STORE minus VLOAD 10 us after release | <= 50 mV | 0.7 mV | 1.1 mV | 0.5 mV | met |
| main: switch-on events from RF | exactly 1 | 1 | 1 | 1 | met |
| main_typ: STORE minus VLOAD from RF | <= 50 mV | 0.9 mV | | | met |
| model_agree, model_cold_start | | | | | model not built |

The rect bench prints 0.368 V at slow_cold, but that figure fails the step
check: at half the time step the output falls, and at a quarter it still
falls from 0.24 V, so the output there is below 0.24 V (runs of 2026-12-24,
recorded in `doc/runs.rst`). The 0.49 V at 250 mV and typ has not had the
step check. At slow_cold the main row releases once, because STORE starts
5 mV below release and the 1 nF store carries the load for the 10 us that the
bench watches, while the pump itself cannot hold STORE there.

Available source power for 350 mV peak at the pump input, from the rect bench:
-7.4 dBm at typ and -5.1 dBm at fast_hot. The L-match loses 12.7 dB, because
the pump's input is 0.043 - j16.7 ohm at typ and the inductor's Q is 30 (match
values from `scripts/match.py`). The sensitivity is therefore about -7.4 dBm
at typ on the schematic.

![STORE, VLOAD and OUT through release](doc/top_typ.png)

The whole macro from RF at typ (schematic, `make run-top-cpu`, 2026-12-25):
STORE starts 5 mV below its release level, the comparator releases after
2.0 us, charge sharing into the 100 pF load drops STORE by 82 mV, and
VLOAD follows STORE within 1 mV while the pump recharges both.

![Release level against trim code](doc/trim_codes.png)

Release level at 35 C against trim code at typ (schematic, `make
run-trim-codes`, 2026-12-25). Both plots are drawn by `scripts/plots.py`
(`make plots`), and `doc/datasheet_table.md` is written by
`scripts/datasheet.py` (`make datasheet`) from the whole sign-off run.

## Running it

The macro is simulated with ngspice 45 and the IHP SG13G2 PDK under
`$PDK_ROOT`, and signed off with `signoff`, which this project needs and does
not contain. Only a `SIGNOFF PASS` verdict is signed off; `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending`.

On a fresh machine, from the project's root:

```
make typ     # sets up the Python environment and runs the whole macro at typ
make test    # runs the unit tests, then signoff run on every configuration
```

`make typ` prints the figures of the whole-circuit bench and the rows that they
meet or miss. `make test` is the command that CI runs.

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
| pump_stage | `cells/pump_stage.spice` | two quasi-diodes, 44.8 pF coupling and 44.8 pF hold capacitors |
| rect_core | `cells/rect_core.spice` | five pump stages in series |
| wake_ref | `cells/wake_ref.spice` | nanoamp beta-multiplier reference with static start-up, VREF, NBIAS and READY |
| wake_div | `cells/wake_div.spice` | 22 MOhm rhigh divider with four trim segments and one hysteresis segment |
| wake_cmp | `cells/wake_cmp.spice` | two-stage comparator, held at "below threshold" while READY is low |
| load_switch | `cells/load_switch.spice` | hv PMOS header, load discharge and break-before-make drivers |
| skov_harvest | `cells/skov_harvest.spice` | the macro |

In each quasi-diode the n-well is biased from the pump ladder. The first diode of
a stage has its well on its cathode, which lowers its threshold while it
conducts and leaves Vgs = Vbs = 0 in reverse. The second diode has its well on
the stage's input node, one stage step lower, which forward-biases the well
further and raises the typical output from 1.03 V to the 1.4 V clamp.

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
| qd | DC at +-100 mV across each of the ten diode positions, ladder as in the pump |
| rect, rect_low | source, L-match and core into 1 uA and the 1.4 V bench shunt, at 350 mV and 250 mV peak |
| thr | trim search at 35 C, then STORE 0.6 to 1.3 to 0.6 V at 1 mV/us |
| iq | trim, then the released macro at STORE = 1.2 V with the core idle and RF off |
| ramp | trim, then STORE 0 to 0.85 V in 100 us through 1 kOhm |
| refloop | the reference loop broken at the mirror gate, AC |
| on | trim, then STORE charged through release at about 1 mV/us by a soft source, core at 1 uA |
| top | trim and release level, then the whole macro from RF with STORE 5 mV below release |

Every bench that passes through release measures VREF at code 8 and 35 C
before the trim search and again at its end, and stops with an error if the
value moved, which would mean that the mismatch sample changed within the run.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the test or run that covers each.
- `doc/design_notes.rst`: design failures met while building the macro, with cause and fix.
- `doc/runs.rst`: runs made outside CI, with their commands, corners and dates.
- `signoff/pending`: every row that is not met and every part that is not built yet.
