"""Model bench: quasi-diode sweeps, fit, Verilog-A model and the extracted core."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector_fit  # noqa: E402
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
BIAS_GRID = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)


class BenchError(Exception):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key}"] for key in ("DIR", "HEADER", "NETLIST", "TEMP", "CORNER")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff") from None


def write_spiceinit(folder, extra=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"] + [f"osdi {kit / name}" for name in KIT_OSDI] + [f"osdi {path}" for path in extra]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, text):
    """Run one deck in folder and return its log; a non-zero exit or an error line fails."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck}: {errors[:3] or result.returncode}")
    return log


def read_table(path, columns):
    """A wrdata file with one scale column and the given vectors."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns + 1 or len(data) < 10:
        raise BenchError(f"{path}: expected {columns + 1} columns of at least ten rows")
    return data


# Quasi-diode sweeps

def sweep_deck(header, netlist):
    lines = ["* Quasi-diode sweeps for the rectifier model", f".include {header}", f".include {netlist}",
             "Vdrive a 0 0",
             "Vbias 0 w 0",
             "* well on the cathode",
             "Vc_anode a c_a 0", "Vc_cathode c_k 0 0", "Xcathode c_a c_k c_k qdiode",
             "* well below the cathode",
             "Vw_anode a w_a 0", "Vw_cathode w_k 0 0", "Vw_well w_w w 0", "Xwell w_a w_k w_w qdiode",
             ".control", "set wr_singlescale",
             "dc vdrive -0.6 0.4 0.01",
             "wrdata sweep_cathode.txt i(vc_anode) i(vc_cathode)"]
    for index, bias in enumerate(BIAS_GRID):
        lines += [f"alter vbias dc={bias}", "dc vdrive -0.6 0.4 0.01",
                  f"wrdata sweep_well{index}.txt i(vw_anode) i(vw_cathode) i(vw_well)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# Well node of each ladder position, as a tap number (0 is VSS)
POSITION_WELLS = (1, 0, 3, 2, 5, 4, 7, 6, 9, 8)
IV_LEVELS = (1.2, 1.4)


def positions_deck(header, netlist):
    """The ten ladder positions at STORE = 1.2 and 1.4 V, anode driven above its
    cathode tap by the same sweep, for the datasheet's I-V curves."""
    lines = ["* Quasi-diodes at the ten ladder positions", f".include {header}", f".include {netlist}",
             "Vdrive drive 0 0"]
    for level_index, level in enumerate(IV_LEVELS):
        for tap in range(1, 11):
            lines.append(f"Vtap{level_index}_{tap} t{level_index}_{tap} 0 {tap / 10 * level}")
        for position, well in enumerate(POSITION_WELLS, 1):
            name = f"{level_index}_{position}"
            well_node = "0" if well == 0 else f"t{level_index}_{well}"
            lines += [f"Edrive{name} a{name} t{level_index}_{position} drive 0 1",
                      f"Vsense{name} a{name} s{name} 0",
                      f"Xpos{name} s{name} t{level_index}_{position} {well_node} qdiode"]
    lines += [".control", "set wr_singlescale", "dc vdrive -0.3 0.3 0.01",
              "wrdata positions.txt " + " ".join(f"i(vsense{level_index}_{position})"
                                                  for level_index in range(len(IV_LEVELS))
                                                  for position in range(1, 11)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_iv(folder):
    """iv.csv: position, ladder_v, vd_v, i_a from the positions sweep."""
    data = read_table(Path(folder) / "positions.txt", 10 * len(IV_LEVELS))
    with open(Path(folder) / "iv.csv", "w") as stream:
        stream.write("position,ladder_v,vd_v,i_a\n")
        for level_index, level in enumerate(IV_LEVELS):
            for position in range(1, 11):
                column = 1 + level_index * 10 + position - 1
                for vd, current in zip(data[:, 0], data[:, column]):
                    stream.write(f"{position},{level},{vd:.4f},{current:.6e}\n")


def fit_diode(folder, vt):
    """Channel laws of the two well connections and the well junction."""
    cathode = read_table(Path(folder) / "sweep_cathode.txt", 2)
    wells = [read_table(Path(folder) / f"sweep_well{index}.txt", 3) for index in range(len(BIAS_GRID))]

    # junction from the cathode current at zero drive, where the channel carries nothing
    zero = [np.argmin(np.abs(sweep[:, 0])) for sweep in wells]
    bias = np.array(BIAS_GRID)
    junction_current = np.array([-sweep[row, 2] for sweep, row in zip(wells, zero)])
    js = fit.fit_junction(bias, junction_current, vt)

    parameters = {"js_diffusion": js[0], "js_recombination": js[1]}
    errors = {}

    # well on the cathode: the anode current is channel plus anode junction
    v = cathode[:, 0]
    law, errors["cathode"] = fit.fit_channel(v, cathode[:, 1] - fit.junction(v, *js, vt), vt)
    parameters.update(zip(("lis_cathode", "c_cathode", "m_cathode"), law))

    # well below the cathode: one law quadratic in the bias, fitted to every sweep
    family, errors["well"] = fit.fit_channel_family(
        bias, [(sweep[:, 0], sweep[:, 2] + fit.junction(b, *js, vt)) for sweep, b in zip(wells, bias)], vt)
    for name in ("lis", "c", "m"):
        parameters.update({f"{name}_well{k}": family[name][k] for k in range(3)})
    return parameters, errors


# Ladder seen from the RF input

LADDER = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4", "p5")


def probed_core(netlist):
    """rect_core from the netlist, with its ladder nodes as ports."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+rect_core\s+RF\s+OUT\s+VSS\s*$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{netlist} holds no rect_core with the ports RF OUT VSS")
    body = match.group(1)
    for node in LADDER:
        if not re.search(rf"\b{node}\b", body, re.I):
            raise BenchError(f"rect_core in {netlist} has no node {node}")
    return f".subckt rect_core_probed RF OUT VSS {' '.join(LADDER)}{body}.ends rect_core_probed\n"


# anode and cathode of the ten diodes, bottom up
DIODES = (("vss_probe", "p1"), ("p1", "n1"), ("n1", "p2"), ("p2", "n2"), ("n2", "p3"),
          ("p3", "n3"), ("n3", "p4"), ("p4", "n4"), ("n4", "p5"), ("p5", "out"))


def swing_deck(header, netlist, level):
    """AC at 915 MHz from RF with the ladder held at its shares of level
    through 1 GOhm, so that every node follows RF as it does in the pump, and
    OUT held: the swing across each diode."""
    lines = ["* Swing across each diode", f".include {header}", f".include {netlist}", probed_core(netlist),
             "Vrf rf 0 dc 0 ac 1", f"Vout out 0 dc {level}", "Vvss vss_probe 0 0",
             "Xcore rf out vss_probe " + " ".join(LADDER) + " rect_core_probed"]
    for index, node in enumerate(LADDER):
        lines += [f"V{node} {node}_dc 0 dc {(index + 1) / 10 * level}", f"R{node} {node}_dc {node} 1g"]
    lines += [".control", "ac lin 1 915meg 915meg"]
    lines += [f"let swing{k} = mag(v({anode}) - v({cathode}))" for k, (anode, cathode) in enumerate(DIODES, 1)]
    lines += ["print " + " ".join(f"swing{k}" for k in range(1, 11)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(header, netlist, level):
    """AC at 915 MHz into each ladder node and OUT in turn, every other node held."""
    nodes = LADDER + ("out",)
    lines = ["* Capacitance of each ladder node", f".include {header}", f".include {netlist}",
             probed_core(netlist), "Vrf rf 0 dc 0",
             "Xcore rf out 0 " + " ".join(LADDER) + " rect_core_probed"]
    for index, node in enumerate(nodes):
        lines.append(f"V{node} {node} 0 dc {(index + 1) / 10 * level} ac 0")
    lines += [".control"]
    for node in nodes:
        lines += [f"alter @v{node}[acmag] = 1", "ac lin 1 915meg 915meg",
                  f"let c_{node} = -imag(i(v{node})) / (2 * pi * 915e6)", f"print c_{node}",
                  f"alter @v{node}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise BenchError(f"no value of {name} was printed")
    return float(found[-1])


def ladder(folder, header, netlist, level=1.2):
    """alpha1..alpha10, cp (mean P node) and chold (mean N node and OUT)."""
    log = run_ngspice(folder, "swing", swing_deck(header, netlist, level))
    parameters = {f"alpha{k}": printed(log, f"swing{k}") for k in range(1, 11)}
    log = run_ngspice(folder, "capacitance", capacitance_deck(header, netlist, level))
    caps = {node: printed(log, f"c_{node}") for node in LADDER + ("out",)}
    parameters["cp"] = float(np.mean([caps[f"p{k}"] for k in range(1, 6)]))
    parameters["chold"] = float(np.mean([caps[node] for node in ("n1", "n2", "n3", "n4", "out")]))
    return parameters


# Verilog-A model

def compile_model(folder, name):
    """Compile model/NAME.va into the run folder."""
    target = Path(folder) / f"{name}.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on model/{name}.va: {result.stdout[-400:]}{result.stderr[-400:]}")
    return target


def model_card(parameters):
    return ".model rectifier_fit rectifier " + " ".join(f"{name}={value:.8g}" for name, value in parameters.items())


def model_deck(parameters, peaks, temp, held=None, load=1e-6):
    """Operating points of the model at each peak: into load, or held at a level."""
    lines = ["* Rectifier model", f".temp {temp}", model_card(parameters), "Vpeak peak 0 dc 0",
             "Nrect peak out 0 " + " ".join(LADDER) + " rectifier_fit"]
    lines.append(f"Vheld out 0 dc {held}" if held is not None else f"Iload out 0 dc {load}")
    lines += [".control"]
    for index, peak in enumerate(peaks):
        lines += [f"alter vpeak dc={peak}", "op",
                  f"echo point {index} {peak} $&v(out) " + " ".join(f"$&v({node})" for node in LADDER)
                  + (" $&i(vheld)" if held is not None else " 0")]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def model_points(folder, parameters, peaks, temp, held=None, name="model"):
    """{peak: (vout, ladder voltages, current into the held source)}, at the
    corner's temperature, which sets the model's thermal voltage."""
    log = run_ngspice(folder, name, model_deck(parameters, peaks, temp, held))
    points = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            values = [float(x) for x in fields[3:]]
            points[float(fields[2])] = (values[0], values[1:1 + len(LADDER)], values[-1])
    if len(points) != len(peaks):
        raise BenchError(f"the model gave {len(points)} of {len(peaks)} operating points")
    return points


# Extracted core held at a level

CARRIER = 915e6
HELD_VECTORS = ("i(vheld)",) + tuple(f"v({node})" for node in LADDER)


def held_deck(header, netlist, peak, level, ladder_start, name, carrier=CARRIER, points=160, cycles=600):
    """The extracted core from an ideal source of the given peak and carrier,
    OUT held at level, every ladder node started from ladder_start. Writes the
    current into the held level and the ladder's nodes to NAME.txt."""
    period = 1 / carrier
    step = period / points
    ic = " ".join(f"v({node})={value:.6f}" for node, value in zip(LADDER, ladder_start))
    return "\n".join([
        "* Extracted core held at one level", f".include {header}", f".include {netlist}", probed_core(netlist),
        f"Vrf rf 0 dc 0 sin(0 {peak} {carrier:.6g})", f"Vheld out 0 dc {level}",
        "Xcore rf out 0 " + " ".join(LADDER) + " rect_core_probed",
        f".ic {ic}", ".control", "set wr_singlescale", "save " + " ".join(HELD_VECTORS),
        # one step past the last cycle, so that the last window ends inside the data
        f"tran {step:.12g} {cycles * period + step:.12g} 0 {step:.12g}",
        f"wrdata {name}.txt " + " ".join(HELD_VECTORS), ".endc", ".end"]) + "\n"


def window_means(time, values, edges):
    """Mean of values between consecutive edges, from the trapezoid integral
    interpolated at each edge.

    The current into the held level carries a displacement current some
    thousand times its mean at the carrier, so the mean is taken from the
    integral at whole cycles. ngspice's meas avg read tens to hundreds of nA
    off here, depending on the window's length."""
    time, values, edges = (np.asarray(x, float) for x in (time, values, edges))
    if time.ndim != 1 or values.shape[:1] != time.shape or len(time) < 2:
        raise BenchError("the waveform needs one time column and as many rows of values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.all(np.diff(time) > 0)):
        raise BenchError("the waveform is garbled: its time does not rise or a value is not finite")
    if len(edges) < 2 or np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise BenchError(f"windows from {edges[0]:.4g} to {edges[-1]:.4g} s lie outside the waveform "
                         f"({time[0]:.4g} to {time[-1]:.4g} s) or do not rise")
    steps = np.diff(time)
    shape = (-1,) + (1,) * (values.ndim - 1)
    integral = np.concatenate([np.zeros((1,) + values.shape[1:]),
                               np.cumsum(0.5 * (values[1:] + values[:-1]) * steps.reshape(shape), axis=0)])
    at_edges = np.stack([np.interp(edges, time, column) for column in integral.reshape(len(time), -1).T], axis=-1)
    means = np.diff(at_edges, axis=0) / np.diff(edges)[:, None]
    return means.reshape((len(edges) - 1,) + values.shape[1:])


def held_run(folder, name, header, netlist, peak, level, ladder_start, carrier=CARRIER, points=160, cycles=600,
             window=100):
    """Mean current into the held level over each window of cycles, the
    ladder at the last three window edges, where the source is at zero and
    rising as at the start of a run, and its mean over the last cycle."""
    if cycles % window or cycles // window < 3:
        raise BenchError(f"a held run of {cycles} cycles needs at least three whole windows of {window}")
    run_ngspice(folder, name, held_deck(header, netlist, peak, level, ladder_start, name, carrier, points, cycles))
    path = Path(folder) / f"{name}.txt"
    data = read_table(path, len(HELD_VECTORS))
    period = 1 / carrier
    time, ladder_nodes = data[:, 0], data[:, 2:]
    windows = window_means(time, data[:, 1], period * np.arange(0, cycles + 1, window))
    edges = period * np.array([cycles - 2 * window, cycles - window, cycles])
    states = np.array([[np.interp(edge, time, column) for column in ladder_nodes.T] for edge in edges])
    mean = window_means(time, ladder_nodes, [(cycles - 1) * period, cycles * period])[0]
    # drop the waveform, some megabytes a run, once it is read
    path.unlink()
    return {"windows": windows, "states": states, "mean": tuple(float(x) for x in mean)}


def extrapolated_ladder(low, high, low_carrier, high_carrier, carrier=CARRIER):
    """The ladder at the carrier, extrapolated linearly in the period from
    its state at the same phase at two lower carriers.

    A node's level at a given phase moves with the period through the ripple
    that the pump's current leaves on it. A pass started from the cycle means
    began 15 nA low at typ, and one started from a lower carrier's state
    carried that carrier's ripple."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != high.shape or not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise BenchError("the two ladders to extrapolate from are garbled")
    if not carrier > high_carrier > low_carrier > 0:
        raise BenchError("the ladder is extrapolated from two lower carriers, the lower one first")
    share = (1 / high_carrier - 1 / carrier) / (1 / low_carrier - 1 / high_carrier)
    return tuple(float(x) for x in high + share * (high - low))


# Quasi-static settle at a hundredth of the carrier, where the ladder's slow
# modes take a hundredth of the cycles, a leg at a tenth, and a short pass at
# the carrier from the ladder extrapolated from the two
SETTLE_CARRIER = CARRIER / 100
SETTLE_POINTS = 40
SETTLE_CYCLES = 200
SETTLE_WINDOW = 50
SETTLE_CHUNKS = 4
LEG_CARRIER = CARRIER / 10
LEG_POINTS = 80
LEG_CYCLES = 300
LEG_WINDOW = 50
PASS_POINTS = 160
PASS_CYCLES = 200
PASS_WINDOW = 50
# A pass that has not settled goes on for an extension at the carrier
EXTENSION_CYCLES = 400
# As output voltage through the core's resistance: a change between windows
# that counts as settled, and the largest change still to come
QUIET = 0.05e-3
DRIFT_LIMIT = 1e-3
# largest difference between two successive ratios of one settling mode
STEADY = 0.1


def settling_ratio(windows, quiet):
    """Ratio of the last two changes between window means, or None when the
    last change lies within quiet. Changes that do not shrink, or that swing
    in sign above quiet, leave the end undecided and fail."""
    windows = np.asarray(windows, float)
    if windows.ndim != 1 or len(windows) < 3 or not np.all(np.isfinite(windows)) or not quiet >= 0:
        raise BenchError("a settling check needs at least three finite window means")
    before, last = windows[-2] - windows[-3], windows[-1] - windows[-2]
    if abs(last) <= quiet:
        return None
    if before * last <= 0 or abs(last) >= abs(before):
        raise BenchError(f"the held current still moves: its last window changes were {before * 1e9:.3f} "
                         f"and {last * 1e9:.3f} nA")
    return last / before


def remaining_change(windows, quiet):
    """Change of a settling mean still to come after its last window, the
    last change going on as a geometric series."""
    ratio = settling_ratio(windows, quiet)
    if ratio is None:
        return 0.0
    return float((windows[-1] - windows[-2]) * ratio / (1 - ratio))


def steady_ratio(windows):
    """Ratio by which the last four window means settle, when one mode is
    left: the two ratios of their three changes agree within STEADY."""
    windows = np.asarray(windows, float)
    if windows.ndim != 1 or len(windows) < 4 or not np.all(np.isfinite(windows)):
        raise BenchError("a steady ratio needs at least four finite window means")
    changes = np.diff(windows[-4:])
    with np.errstate(divide="ignore", invalid="ignore"):
        ratios = changes[1:] / changes[:-1]
    if not (np.all(np.isfinite(ratios)) and np.all((ratios > 0) & (ratios < 1))
            and abs(ratios[1] - ratios[0]) <= STEADY):
        raise BenchError("the held current does not settle by a steady ratio: its last window changes were "
                         + ", ".join(f"{change * 1e9:.3f}" for change in changes) + " nA")
    return float(ratios[1])


def continued_state(states, ratio):
    """Limit of the ladder taken at the last three window edges, when it
    settles by ratio from edge to edge."""
    states = np.asarray(states, float)
    if states.ndim != 2 or len(states) != 3 or not np.all(np.isfinite(states)):
        raise BenchError("the ladder states at the window edges are garbled")
    if ratio is None:
        return tuple(float(x) for x in states[-1])
    return tuple(float(x) for x in states[-1] + (states[-1] - states[-2]) * ratio / (1 - ratio))


def settled_state(states, windows, quiet):
    """Limit of the ladder, settling by the same ratio as the window means.
    One slow mode is left at the end of a leg, and every node and the current
    fell by the same ratio there."""
    return continued_state(states, settling_ratio(windows, quiet))


def settles(windows, quiet, limit):
    """Whether window means have settled to within limit."""
    try:
        return abs(remaining_change(windows, quiet)) <= limit
    except BenchError:
        return False


def held_current(folder, name, header, netlist, peak, level, ladder_start, resistance):
    """The core's current into the held level from the last window of its
    last pass at the carrier, with the window means of every run.

    The settle runs in chunks from ladder_start until its current moves by
    less than QUIET, the leg starts from the settle's cycle means, and the
    pass from the ladder extrapolated from the settled states of both. Where
    the lower carriers are not quasi-static, as at fast_hot, whose well
    leakage drains the ladder between their cycles, the pass has not settled
    by its end. It then goes on for an extension, and the extension's
    ladder, continued to its limit by the steady ratio of its last windows,
    starts a check pass. resistance, near the core's output resistance,
    turns QUIET and DRIFT_LIMIT into current."""
    quiet, limit = QUIET / resistance, DRIFT_LIMIT / resistance
    runs = {}

    def run(part, start, carrier, points, cycles, window):
        runs[part] = held_run(folder, name if part == "pass" else f"{name}_{part}", header, netlist, peak, level,
                              start, carrier=carrier, points=points, cycles=cycles, window=window)
        return runs[part]

    # settle in chunks, each from the last one's end
    start = ladder_start
    for chunk in range(1, SETTLE_CHUNKS + 1):
        settle = run(f"settle{chunk}", start, SETTLE_CARRIER, SETTLE_POINTS, SETTLE_CYCLES, SETTLE_WINDOW)
        if settles(settle["windows"], quiet, quiet):
            break
        start = settle["states"][-1]
    runs["settle"] = runs.pop(f"settle{chunk}")

    # leg and pass
    leg = run("leg", settle["mean"], LEG_CARRIER, LEG_POINTS, LEG_CYCLES, LEG_WINDOW)
    start = extrapolated_ladder(settled_state(settle["states"], settle["windows"], quiet),
                                settled_state(leg["states"], leg["windows"], quiet), SETTLE_CARRIER, LEG_CARRIER)
    final = run("pass", start, CARRIER, PASS_POINTS, PASS_CYCLES, PASS_WINDOW)

    # extension and check pass
    if not settles(final["windows"], quiet, limit):
        extension = run("extension", final["states"][-1], CARRIER, PASS_POINTS, EXTENSION_CYCLES, PASS_WINDOW)
        start = continued_state(extension["states"], steady_ratio(extension["windows"]))
        final = run("check", start, CARRIER, PASS_POINTS, PASS_CYCLES, PASS_WINDOW)

    windows = {part: entry["windows"] for part, entry in runs.items()}
    print(f"{name}: " + "; ".join(f"{part} " + " ".join(f"{value * 1e9:.2f}" for value in windows[part][-3:])
                                  for part in windows)
          + f" nA in its last windows; the settle took {chunk} of {SETTLE_CHUNKS} chunks", flush=True)
    return {"current": float(final["windows"][-1]), "windows": windows,
            "final": "check" if "check" in runs else "pass"}


SHUNT_LEVEL = 1.4
LOAD = 1e-6
STEP_DOWN = 0.03
PEAKS = (0.25, 0.30, 0.35)
CURVE = tuple(round(0.15 + 0.01 * k, 2) for k in range(26))


def agreement(folder, env, parameters):
    """Largest error of the model's output against the extracted core.

    The core is held at the model's output into 1 uA, or at the shunt's
    1.4 V where that is higher, and again 30 mV lower for its output
    resistance. The difference of the delivered currents at the held level,
    times that resistance, is the error in output voltage."""
    temp = float(env["TEMP"])
    free = model_points(folder, parameters, PEAKS, temp, name="model_free")
    clamped = model_points(folder, parameters, PEAKS, temp, held=SHUNT_LEVEL, name="model_clamped")
    rows, worst = [], 0.0
    for peak in PEAKS:
        vout_model = free[peak][0]
        level = min(vout_model, SHUNT_LEVEL)
        if vout_model >= SHUNT_LEVEL:
            start, current_model = clamped[peak][1], clamped[peak][2]
        else:
            start, current_model = free[peak][1], LOAD
        lower = model_points(folder, parameters, (peak,), temp, held=level - STEP_DOWN,
                             name=f"model_lower_{peak}")[peak]
        tag = f"{1000 * peak:.0f}"
        if lower[2] <= current_model:
            raise BenchError(f"at {tag} mV the model's current did not rise when held 30 mV lower")
        resistance_model = STEP_DOWN / (lower[2] - current_model)
        upper = held_current(folder, f"core_{tag}", env["HEADER"], env["NETLIST"], peak, level, start,
                             resistance_model)
        below = held_current(folder, f"core_{tag}_lower", env["HEADER"], env["NETLIST"], peak,
                             level - STEP_DOWN, lower[1], resistance_model)
        current, current_lower = upper["current"], below["current"]
        if current_lower <= current:
            raise BenchError(f"at {tag} mV the core's current did not rise when held 30 mV lower")
        resistance = STEP_DOWN / (current_lower - current)

        # fail on a settle or a last pass whose current still moves by more
        # than the limit's worth of output; the leg's change is extrapolated away
        for run, which in ((upper, "held"), (below, "held 30 mV lower")):
            run["tails"] = {}
            for part in ("settle", run["final"]):
                tail = remaining_change(run["windows"][part], QUIET / resistance)
                if abs(tail) * resistance > DRIFT_LIMIT:
                    raise BenchError(f"at {tag} mV, {which}, the core's current after its {part} would still "
                                     f"move by {tail * 1e9:.2f} nA, {abs(tail) * resistance * 1e3:.2f} mV at "
                                     f"the output against {DRIFT_LIMIT * 1e3:.1f} mV")
                run["tails"][part] = tail

        error_v = (current - current_model) * resistance
        clamp = vout_model >= SHUNT_LEVEL or current >= LOAD
        vout_core = SHUNT_LEVEL if clamp and level == SHUNT_LEVEL else level + (current - LOAD) * resistance
        # relative to the core's output; below 1 mV (a pump that cannot feed
        # 1 uA even into 0 V) against 1 mV, so that the figure stays finite
        error_pct = 100 * abs(error_v) / max(abs(vout_core), 1e-3)
        worst = max(worst, error_pct)
        rows.append({"peak": peak, "vout_model": vout_model, "level": level, "current_model": current_model,
                     "upper": upper, "lower": below, "resistance": resistance, "vout_core": vout_core,
                     "error_pct": error_pct})
        print(describe(rows[-1]), flush=True)
    return rows, worst


def describe(row):
    """One line of the bench's log for one peak."""
    upper, lower = row["upper"], row["lower"]
    resistance = row["resistance"]

    def moving(run):
        return ", ".join(f"{part} {run['tails'][part] * resistance * 1e3:.3f}" for part in run["tails"])

    return (f"{1000 * row['peak']:.0f} mV: model {row['vout_model']:.4f} V; held at {row['level']:.4f} V the core "
            f"delivers {upper['current'] * 1e6:.4f} uA ({upper['windows']['settle'][-1] * 1e6:.4f} uA at the "
            f"settle's carrier), {lower['current'] * 1e6:.4f} uA 30 mV lower, the model "
            f"{row['current_model'] * 1e6:.4f} uA; core {resistance / 1e3:.1f} kOhm, {row['vout_core']:.4f} V; "
            f"error {row['error_pct']:.2f} %; still to come in mV at the output: {moving(upper)}; "
            f"30 mV lower: {moving(lower)}")


def cold_deck(parameters, peak, wake_line, temp, stop_us=3000):
    """The model's cold start: STORE from 0 V into 1 nF at one peak, with the
    wake path's model on STORE and the sensor core behind it."""
    return "\n".join([
        "* Cold start of the model", f".temp {temp}", model_card(parameters), wake_line,
        f"Vpeak peak 0 dc {peak}", "Nrect peak store 0 " + " ".join(LADDER) + " rectifier_fit",
        "Cstore store 0 1n",
        "Crail vload 0 100p", "Bcore vload 0 I = 1u * 0.5 * (1 + tanh((V(vload) - 0.4) / 0.05))",
        ".ic v(store)=0 " + " ".join(f"v({node})=0" for node in LADDER) + " v(vload)=0",
        ".control", "set wr_singlescale",
        f"tran 0.1u {stop_us}u 0 1u uic",
        "meas tran t_on when v(vload)=0.5 rise=1",
        "echo cold $&t_on",
        "wrdata cold.txt v(store) v(vload)",
        ".endc", ".end"]) + "\n"


def cold_start(folder, parameters, wake_line, temp, peak=0.35):
    log = run_ngspice(folder, "cold", cold_deck(parameters, peak, wake_line, temp))
    found = re.findall(r"^cold\s+(\S+)", log, re.M)
    if not found:
        raise BenchError("the cold start printed no switch-on time")
    data = read_table(Path(folder) / "cold.txt", 2)
    with open(Path(folder) / "cold.csv", "w") as stream:
        stream.write("t_us,store_v,vload_v\n")
        for row in data[:: max(1, len(data) // 2000)]:
            stream.write(f"{row[0] * 1e6:.4f},{row[1]:.5f},{row[2]:.5f}\n")
    return 1e6 * float(found[-1])


def fitted_eta(parameters, vt, levels=(1.2, 1.4), swing=0.1):
    """Worst eta of the fitted laws at the ten positions, the worse of anode and cathode."""
    law = (parameters["lis_cathode"], parameters["c_cathode"], parameters["m_cathode"])
    js = (parameters["js_diffusion"], parameters["js_recombination"])
    worst = 100.0
    for level in levels:
        for position in range(1, 11):
            currents = []
            for v in (swing, -swing):
                if position % 2:
                    anode = cathode = fit.channel(v, *law, vt) + fit.junction(v, *js, vt)
                else:
                    bias = 0.2 * level
                    well = tuple(parameters[f"{name}0"] + parameters[f"{name}1"] * bias + parameters[f"{name}2"] * bias ** 2
                                 for name in ("lis_well", "c_well", "m_well"))
                    channel = fit.channel(v, *well, vt)
                    anode = channel + fit.junction(v + bias, *js, vt)
                    cathode = channel - fit.junction(bias, *js, vt)
                currents.append((anode, cathode))
            for forward, reverse in zip(currents[0], currents[1]):
                worst = min(worst, 100 * forward / (forward + abs(reverse)))
    return worst


def sweep_and_fit(folder, env, vt):
    """The quasi-diode sweeps and their fitted laws, with each fit's error printed."""
    run_ngspice(folder, "sweep", sweep_deck(env["HEADER"], env["NETLIST"]))
    parameters, errors = fit_diode(folder, vt)
    for name, value in errors.items():
        print(f"fit {name}: rms log error {value:.3f}")
    return parameters


def main_fit():
    """The quasi-diode sweeps and the fit alone: the fitted laws' eta. A bench
    of its own, because it needs no extracted core, so that a fault in the
    quasi-diode's schematic reaches the fitted model."""
    env = environment()
    folder = Path(env["DIR"])
    vt = fit.thermal_voltage(float(env["TEMP"]))
    write_spiceinit(folder)
    parameters = sweep_and_fit(folder, env, vt)
    print(f"eta_pct = {fitted_eta(parameters, vt):.4f}")
    return 0


def main():
    env = environment()
    folder = Path(env["DIR"])
    temp = float(env["TEMP"])
    vt = fit.thermal_voltage(temp)
    write_spiceinit(folder, extra=[compile_model(folder, "rectifier"), compile_model(folder, "detector")])
    parameters = sweep_and_fit(folder, env, vt)
    run_ngspice(folder, "positions", positions_deck(env["HEADER"], env["NETLIST"]))
    write_iv(folder)
    parameters.update(ladder(folder, env["HEADER"], env["NETLIST"]))
    (folder / "parameters.txt").write_text(model_card(parameters) + "\n")

    rows, worst = agreement(folder, env, parameters)
    curve = model_points(folder, parameters, CURVE, temp, name="model_curve")
    core = {row["peak"]: row["vout_core"] for row in rows}
    with open(folder / "curve.csv", "w") as stream:
        stream.write("peak_mv,vout_model_v,vout_core_v\n")
        for peak in CURVE:
            core_text = f"{core[peak]:.5f}" if peak in core else ""
            stream.write(f"{1000 * peak:.0f},{curve[peak][0]:.5f},{core_text}\n")

    for row in rows:
        print(f"vout_model_{1000 * row['peak']:.0f} = {row['vout_model']:.5f}")
    # wake path: its sweep in a folder of its own, then the cold start
    wake = detector_fit.measure(folder / "wake", env["HEADER"], env["NETLIST"])
    wake_line = f".model detector_fit detector {detector_fit.instance_line(detector_fit.fit(wake))}\n" \
                "Nwake store vload 0 detector_fit"
    print(f"wake release {wake['release']:.4f} V, disconnect {wake['disconnect']:.4f} V, "
          f"quiescent {wake['iq'] * 1e9:.1f} nA, on-resistance {wake['ron'] / 1e3:.2f} kOhm")
    print(f"t_cold_us = {cold_start(folder, parameters, wake_line, temp):.2f}")
    print(f"err_pct = {worst:.4f}")
    print(f"eta_pct = {fitted_eta(parameters, vt):.4f}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main_fit() if sys.argv[1:] == ["fit"] else main())
    except (BenchError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
