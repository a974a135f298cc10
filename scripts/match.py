#!/usr/bin/env python3
"""L-match for the rectifier input"""

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "match.inc"
EXTRACTED = ROOT / "build" / "extracted" / "rect_core.merged.spice"

FREQUENCY = 915e6
SOURCE_OHM = 50.0
INDUCTOR_Q = 30.0
PEAK_V = 0.35
LOAD_A = 1e-6
START_V = 1.25
POINTS_PER_CYCLE = 160
SETTLE_CYCLES = 3600
FOURIER_CYCLES = 200
DRIFT_LIMIT = 1.0


def report(message):
    print(f"match: {message}", flush=True)


# Waveform analysis

def fundamental(time, value, frequency):
    """Complex amplitude of the fundamental over the whole cycles at the end of a record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise ValueError("need matching one-dimensional time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    period = 1.0 / frequency
    cycles = math.floor((time[-1] - time[0]) / period + 1e-9)
    if cycles < 1:
        raise ValueError("record shorter than one cycle")
    start = time[-1] - cycles * period
    samples = cycles * 64
    grid = start + (np.arange(samples) + 0.5) * (cycles * period / samples)
    resampled = np.interp(grid, time, value)
    phase = np.exp(-2j * math.pi * frequency * grid)
    return 2.0 * np.mean(resampled * phase)


def input_impedance(time, voltage, current, frequency):
    """Large-signal impedance from the fundamentals of voltage and current into the port."""
    current_phasor = fundamental(time, current, frequency)
    if abs(current_phasor) == 0:
        raise ValueError("no current at the fundamental")
    return fundamental(time, voltage, frequency) / current_phasor


def read_table(path, columns):
    """Rows of numbers written by ngspice wrdata, checked for shape."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
            if len(row) != columns:
                raise ValueError(f"{path}:{number}: {len(row)} columns, expected {columns}")
            rows.append(row)
    if len(rows) < 8:
        raise ValueError(f"{path}: only {len(rows)} rows")
    return np.array(rows)


# Matching network

def inductor_impedance(reactance, q=INDUCTOR_Q):
    return reactance / q + 1j * reactance


def shunt_at_source(load, frequency, source=SOURCE_OHM, q=INDUCTOR_Q):
    """Shunt C across the source, series L to the load; None where it can't match."""
    resistance, reactance = load.real, load.imag
    # Inductor reactance x makes the series branch R + x/Q + j(X + x), whose
    # conductance must be 1/Rs: a quadratic in x
    a = 1 + 1 / (q * q)
    b = 2 * resistance / q + 2 * reactance - source / q
    c = resistance * resistance + reactance * reactance - source * resistance
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return None
    options = []
    for x_inductor in ((-b + math.sqrt(discriminant)) / (2 * a), (-b - math.sqrt(discriminant)) / (2 * a)):
        r2 = resistance + x_inductor / q
        x2 = reactance + x_inductor
        if x_inductor <= 0 or x2 <= 0:
            continue
        susceptance = x2 / (r2 * r2 + x2 * x2)
        option = {"orientation": "shunt C at the source",
                  "l": x_inductor / (2 * math.pi * frequency),
                  "c": susceptance / (2 * math.pi * frequency),
                  "r": x_inductor / q}
        option["efficiency"] = delivered_fraction(option, load, frequency, source)
        options.append(option)
    return smaller_inductor(options)


def shunt_at_load(load, frequency, source=SOURCE_OHM, q=INDUCTOR_Q):
    """Series L from the source, shunt C across the load; None where it can't match."""
    admittance = 1 / load
    conductance, susceptance = admittance.real, admittance.imag
    # Total susceptance B3 solves Rs B3^2 - B3/Q + Rs G^2 - G = 0
    a = source
    b = -1 / q
    c = source * conductance * conductance - conductance
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return None
    options = []
    for total in ((-b + math.sqrt(discriminant)) / (2 * a), (-b - math.sqrt(discriminant)) / (2 * a)):
        if total <= 0 or total < susceptance:
            continue
        x_inductor = total / (conductance * conductance + total * total)
        option = {"orientation": "shunt C at the load",
                  "l": x_inductor / (2 * math.pi * frequency),
                  "c": (total - susceptance) / (2 * math.pi * frequency),
                  "r": x_inductor / q}
        option["efficiency"] = delivered_fraction(option, load, frequency, source)
        options.append(option)
    return smaller_inductor(options)


def smaller_inductor(options):
    """Of the roots that fit, the one with the smaller inductor; None if none fits.

    Both roots match exactly, so the inductor's series resistance is the only
    loss, and the smaller inductor delivers more power.
    """
    return min(options, key=lambda option: option["l"], default=None)


def delivered_fraction(network, load, frequency, source=SOURCE_OHM):
    """Power into the load over the source's available power, by circuit analysis."""
    omega = 2 * math.pi * frequency
    series = network["r"] + 1j * omega * network["l"]
    shunt = 1j * omega * network["c"]
    drive = 1.0
    if network["orientation"] == "shunt C at the source":
        branch = series + load
        node = 1 / (shunt + 1 / branch)
        source_node = drive * node / (source + node)
        load_current = source_node / branch
    elif network["orientation"] == "shunt C at the load":
        node = 1 / (shunt + 1 / load)
        load_voltage = drive * node / (source + series + node)
        load_current = load_voltage / load
    else:
        raise ValueError(f"unknown orientation {network['orientation']!r}")
    delivered = 0.5 * abs(load_current) ** 2 * load.real
    available = drive * drive / (8 * source)
    return delivered / available


def load_voltage_ratio(network, load, frequency, source=SOURCE_OHM):
    """Peak at the load over the source's open-circuit peak."""
    omega = 2 * math.pi * frequency
    series = network["r"] + 1j * omega * network["l"]
    shunt = 1j * omega * network["c"]
    if network["orientation"] == "shunt C at the source":
        branch = series + load
        node = 1 / (shunt + 1 / branch)
        return abs(node / (source + node) * load / branch)
    node = 1 / (shunt + 1 / load)
    return abs(node / (source + series + node))


def best_network(options):
    """The valid option that delivers the most power."""
    valid = [option for option in options if option is not None]
    if not valid:
        raise ValueError("no L-match with a series inductor and a shunt capacitor fits this load")
    return max(valid, key=lambda option: option["efficiency"])


def design(load, frequency=FREQUENCY, source=SOURCE_OHM, q=INDUCTOR_Q):
    if not (load.real > 0 and math.isfinite(load.real) and math.isfinite(load.imag)):
        raise ValueError(f"load {load} has no positive finite resistance")
    network = best_network([shunt_at_source(load, frequency, source, q),
                            shunt_at_load(load, frequency, source, q)])
    network["loss_db"] = -10 * math.log10(network["efficiency"])
    network["source_peak"] = PEAK_V / load_voltage_ratio(network, load, frequency, source)
    return network


# Core simulation

def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise RuntimeError(f"no ngspice set-up in {models}")
    return models


def core_deck(models, wave_file):
    step = 1 / FREQUENCY / POINTS_PER_CYCLE
    settle = SETTLE_CYCLES / FREQUENCY
    window = FOURIER_CYCLES / FREQUENCY
    ladder = []
    for stage in range(1, 6):
        ladder.append(f"xdut.p{stage}")
        ladder.append("out" if stage == 5 else f"xdut.n{stage}")
    start = " ".join(f"v({node})={START_V * (index + 1) / 10:.4f}" for index, node in enumerate(ladder))
    return f"""* Rectifier core input impedance
.lib {models}/models/cornerMOSlv.lib mos_tt
.lib {models}/models/cornerCAP.lib cap_typ
.include {EXTRACTED}
.include {ROOT}/benches/board.inc
.option method=gear reltol=1e-4
.temp 27

Vrf rf 0 sin(0 {PEAK_V} {FREQUENCY})
Xdut rf out 0 rect_core
Vsense out store 0
Iload store 0 {LOAD_A}
Xshunt store 0 bench_shunt
.ic {start}

.control
set num_threads=1
tran {step} {settle + window} 0 {step}
meas tran vout_early avg v(out) from={settle - window} to={settle}
meas tran vout avg v(out) from={settle} to={settle + window}
meas tran iout avg i(vsense) from={settle} to={settle + window}
linearize v(rf) i(vrf)
let current = -i(vrf)
wrdata {wave_file} v(rf) current
.endc
.end
"""


def simulate_core():
    models = kit_models()
    if not EXTRACTED.is_file():
        raise RuntimeError(f"{EXTRACTED} does not exist; run make layout first")
    with tempfile.TemporaryDirectory(prefix="match_") as folder:
        folder = pathlib.Path(folder)
        shutil.copy(models / ".spiceinit", folder / ".spiceinit")
        wave_file = folder / "rf.txt"
        (folder / "core.sp").write_text(core_deck(models, wave_file))
        environment = dict(os.environ, PDK="ihp-sg13g2")
        report(f"simulating the core at typ, {PEAK_V * 1e3:.0f} mV peak, "
               f"{SETTLE_CYCLES + FOURIER_CYCLES} cycles")
        result = subprocess.run(["ngspice", "-b", "core.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "core.log").write_text(log)
        if result.returncode != 0 or "error" in log.lower():
            sys.stderr.write(log[-3000:])
            raise RuntimeError("ngspice failed on the core")
        figures = parse_figures(log, ("vout_early", "vout", "iout"))
        table = read_table(wave_file, 4)
    time = table[:, 0]
    window_start = time[-1] - FOURIER_CYCLES / FREQUENCY
    keep = time >= window_start - 1e-15
    impedance = input_impedance(time[keep], table[keep, 1], table[keep, 3], FREQUENCY)
    return impedance, figures


def parse_figures(log, names):
    figures = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in names:
            figures[fields[0]] = float(fields[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return figures


# Settling

def drift_rate(figures):
    """Change of the mean output between two windows, in mV/us."""
    window = FOURIER_CYCLES / FREQUENCY
    return (figures["vout"] - figures["vout_early"]) / window * 1e-3


def check_drift(figures, limit=DRIFT_LIMIT):
    drift = drift_rate(figures)
    if not (abs(drift) <= limit):
        raise ValueError(f"the pump's output drifts by {drift:+.3f} mV/us, more than {limit:g} mV/us, "
                         "so it has not settled and its input impedance is not valid")
    return drift


# Output

def write_include(path, impedance, network, figures):
    lines = [
        "* L-match between the 50 ohm source and the rectifier",
        "* Generated by scripts/match.py; do not edit, run the script again.",
        f"* Extracted pump input at typ, {PEAK_V * 1e3:.0f} mV peak, {figures['iout'] * 1e6:.2f} uA out "
        f"at {figures['vout']:.3f} V: {impedance.real:.4g} {impedance.imag:+.4g}j ohm",
        f"* {network['orientation']}, inductor Q {INDUCTOR_Q:g} at {FREQUENCY / 1e6:g} MHz, "
        f"match loss {network['loss_db']:.2f} dB",
        "",
        f".param match_l={network['l']:.5g} match_r={network['r']:.5g} match_c={network['c']:.5g}",
        f".param match_source_peak={network['source_peak']:.5g}",
        "",
        ".subckt lmatch SRC RF VSS",
    ]
    if network["orientation"] == "shunt C at the source":
        lines += ["Cmatch SRC VSS {match_c}", "Lmatch SRC LOSS {match_l}", "Rmatch LOSS RF {match_r}"]
    else:
        lines += ["Lmatch SRC LOSS {match_l}", "Rmatch LOSS RF {match_r}", "Cmatch RF VSS {match_c}"]
    lines += [".ends lmatch", ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    try:
        impedance, figures = simulate_core()
        report(f"core output {figures['vout']:.4f} V, {figures['iout'] * 1e6:.3f} uA, "
               f"drift {drift_rate(figures):.3f} mV/us")
        check_drift(figures)
        report(f"pump input impedance {impedance.real:.4g} {impedance.imag:+.4g}j ohm")
        network = design(impedance)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"match: {error}", file=sys.stderr)
        return 1

    report(f"{network['orientation']}: L {network['l'] * 1e9:.4g} nH "
           f"(series {network['r']:.4g} ohm), C {network['c'] * 1e12:.4g} pF")
    report(f"match loss {network['loss_db']:.2f} dB, source peak {network['source_peak'] * 1e3:.1f} mV "
           f"for {PEAK_V * 1e3:.0f} mV at the pump")

    write_include(arguments.output, impedance, network, figures)
    report(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
