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
             "* well on the anode",
             "Va_anode a a_a 0", "Va_cathode a_k 0 0", "Xanode a_a a_k a_a qdiode",
             "* well below the cathode",
             "Vw_anode a w_a 0", "Vw_cathode w_k 0 0", "Vw_well w_w w 0", "Xwell w_a w_k w_w qdiode",
             ".control", "set wr_singlescale",
             "dc vdrive -0.6 0.4 0.01",
             "wrdata sweep_cathode.txt i(vc_anode) i(vc_cathode)",
             "wrdata sweep_anode.txt i(va_anode) i(va_cathode)"]
    for index, bias in enumerate(BIAS_GRID):
        lines += [f"alter vbias dc={bias}", "dc vdrive -0.6 0.4 0.01",
                  f"wrdata sweep_well{index}.txt i(vw_anode) i(vw_cathode) i(vw_well)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# Well node of each ladder position, as a tap number (0 is VSS)
POSITION_WELLS = (0, 0, 3, 0, 5, 2, 7, 4, 9, 6)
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
    """Channel laws of the three well connections and the well junction."""
    cathode = read_table(Path(folder) / "sweep_cathode.txt", 2)
    anode = read_table(Path(folder) / "sweep_anode.txt", 2)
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

    # well on the anode: the cathode current is channel less the cathode junction at -v
    v = anode[:, 0]
    # (fitted forward only: in reverse the cathode junction carries the current)
    law, errors["anode"] = fit.fit_channel(v, anode[:, 2] + fit.junction(-v, *js, vt), vt, window=(0.0, 0.32))
    parameters.update(zip(("lis_anode", "c_anode", "m_anode"), law))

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

CYCLE = 1 / 915e6


def held_deck(header, netlist, peak, level, ladder_start, points=160, cycles=2400):
    """The extracted core from an ideal source of the given peak, OUT held at
    level, every ladder node started from the model's operating point."""
    step = CYCLE / points
    ic = " ".join(f"v({node})={value:.6f}" for node, value in zip(LADDER, ladder_start))
    window = cycles // 3
    return "\n".join([
        "* Extracted core held at one level", f".include {header}", f".include {netlist}", probed_core(netlist),
        f"Vrf rf 0 dc 0 sin(0 {peak} 915meg)", f"Vheld out 0 dc {level}",
        "Xcore rf out 0 " + " ".join(LADDER) + " rect_core_probed",
        f".ic {ic}", ".control",
        f"tran {step:.6g} {cycles * CYCLE:.6g} 0 {step:.6g}",
        f"meas tran early avg i(vheld) from={(cycles - 2 * window) * CYCLE:.6g} to={(cycles - window) * CYCLE:.6g}",
        f"meas tran late avg i(vheld) from={(cycles - window) * CYCLE:.6g} to={cycles * CYCLE:.6g}",
        "echo held $&early $&late", ".endc", ".end"]) + "\n"


def held_current(folder, name, header, netlist, peak, level, ladder_start):
    """Mean current that the core delivers into the held level, with its change between two windows."""
    log = run_ngspice(folder, name, held_deck(header, netlist, peak, level, ladder_start))
    found = re.findall(r"^held\s+(\S+)\s+(\S+)", log, re.M)
    if not found:
        raise BenchError(f"{name}: the held run printed no current")
    early, late = (float(x) for x in found[-1])
    return late, late - early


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
        current, drift = held_current(folder, f"core_{tag}", env["HEADER"], env["NETLIST"], peak, level, start)
        current_lower, drift_lower = held_current(folder, f"core_{tag}_lower", env["HEADER"], env["NETLIST"],
                                                  peak, level - STEP_DOWN, lower[1])
        if current_lower <= current:
            raise BenchError(f"at {tag} mV the core's current did not rise when held 30 mV lower")
        resistance = STEP_DOWN / (current_lower - current)
        error_v = (current - current_model) * resistance
        clamp = vout_model >= SHUNT_LEVEL or current >= LOAD
        vout_core = SHUNT_LEVEL if clamp and level == SHUNT_LEVEL else level + (current - LOAD) * resistance
        # relative to the core's output; below 1 mV (a pump that cannot feed
        # 1 uA even into 0 V) against 1 mV, so that the figure stays finite
        error_pct = 100 * abs(error_v) / max(abs(vout_core), 1e-3)
        worst = max(worst, error_pct)
        rows.append((peak, vout_model, level, current, current_model, drift, drift_lower, resistance, vout_core,
                     error_pct))
    return rows, worst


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
    law = {kind: (parameters[f"lis_{kind}"], parameters[f"c_{kind}"], parameters[f"m_{kind}"])
           for kind in ("cathode", "anode")}
    js = (parameters["js_diffusion"], parameters["js_recombination"])
    worst = 100.0
    for level in levels:
        for position in range(1, 11):
            currents = []
            for v in (swing, -swing):
                if position == 1:
                    anode = cathode = fit.channel(v, *law["anode"], vt) - fit.junction(-v, *js, vt)
                elif position % 2:
                    anode = cathode = fit.channel(v, *law["cathode"], vt) + fit.junction(v, *js, vt)
                else:
                    bias = (0.2 if position == 2 else 0.4) * level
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
    for peak, vout_model, level, current, current_model, drift, drift_lower, resistance, vout_core, error in rows:
        print(f"{1000 * peak:.0f} mV: model {vout_model:.4f} V; held at {level:.4f} V the core delivers "
              f"{current * 1e6:.4f} uA (moved {drift * 1e9:.1f} nA, {drift_lower * 1e9:.1f} nA 30 mV lower), "
              f"the model {current_model * 1e6:.4f} uA; core {resistance / 1e3:.1f} kOhm, "
              f"{vout_core:.4f} V; error {error:.2f} %")
    curve = model_points(folder, parameters, CURVE, temp, name="model_curve")
    core = {row[0]: row[8] for row in rows}
    with open(folder / "curve.csv", "w") as stream:
        stream.write("peak_mv,vout_model_v,vout_core_v\n")
        for peak in CURVE:
            core_text = f"{core[peak]:.5f}" if peak in core else ""
            stream.write(f"{1000 * peak:.0f},{curve[peak][0]:.5f},{core_text}\n")

    for peak, *_rest in rows:
        print(f"vout_model_{1000 * peak:.0f} = {_rest[0]:.5f}")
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
