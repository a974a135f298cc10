"""Wake-path sweep and detector model fit."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# STORE windows about the release level found at 35 C, in V. The corner temperature
# moves release by up to about 60 mV from there, and disconnect lies 15 to 19 % below
# release. Each crossing must come at least SETTLED into its 1 mV/us ramp.
RISE_FROM = 0.09
RISE_TO = 0.11
FALL_FROM = 0.08
FALL_TO = 0.26
SLOPE = 1e3
SETTLED = 0.02

# Quiescent and on-resistance run
STORE_LEVEL = 1.2
PROBE_CURRENT = 10e-6

# Loop defaults of detector.va, not measured
GOFF = 1e-10
TAU = 2e-6
GAIN = 20.0
RDIS = 10e3

FIGURES = {
    "det_code": "code",
    "det_trim_release": "trim_release",
    "det_release": "release",
    "det_disconnect": "disconnect",
    "det_iq_na": "iq_na",
    "det_store_probe": "store_probe",
    "det_load_probe": "load_probe",
    "det_store_low": "store_low",
    "det_load_low": "load_low",
    "det_store_idle": "store_idle",
    "det_load_idle": "load_idle",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(Exception):
    """The sweep did not run, or did not print every figure."""


DECK = """\
* Wake-path sweep for the detector model
.include {header}
.include {netlist}
.include {wake}

* Newton stalls on the release edge at slow_cold with the default gmin, as in thr.
.option gmin=1e-11

* STORE window source, held off through the trim search by its 1 TOhm
.param w0=0 wt1=1u w1=0 wt2=2u w2=0 wt3=3u w3=0 rwin=1e12
Vwin win 0 PWL(0 {{w0}} {{wt1}} {{w1}} {{wt2}} {{w2}} {{wt3}} {{w3}})
Rwin win STORE {{rwin}}

* Probe sink on the load rail, in microamps, drawn only once the rail is up
.param pt1=1u pt2=2u pt3=3u pt4=4u p2=0 p4=0
Vprobe probe_ua 0 PWL(0 0 {{pt1}} 0 {{pt2}} {{p2}} {{pt3}} {{p2}} {{pt4}} {{p4}})
Bprobe VLOAD 0 I = 1e-6 * V(probe_ua) * 0.5 * (1 + tanh((V(VLOAD) - 0.4) / 0.05))
.save i(Vwin)

.control
set num_threads=1
.include {ctl}/trim.ctl

* Place the windows about the trimmed release level
setplot const
let trial = code_trim
.include {ctl}/setcode.ctl
let rise_from = trim_release - {rise_from}
let rise_to = trim_release + {rise_to}
let fall_from = trim_release - {fall_from}
let fall_to = trim_release - {fall_to}
let rise_start = 30e-6
let rise_end = rise_start + (rise_to - rise_from) / {slope}
let fall_start = 470e-6
let fall_end = fall_start + (fall_from - fall_to) / {slope}
let low_at = fall_start + 5e-6
let probe_end = low_at + 1e-6
let probe_off = low_at + 2e-6
let det_release = -1
let det_t_rise = -1
let det_iq_na = 0
let det_store_idle = -1
let det_load_idle = -1
let det_store_probe = -1
let det_load_probe = -1
let det_store_low = -1
let det_load_low = -1
let det_disconnect = -1
let det_t_fall = -1

* Ramp STORE up through release at the corner temperature, core at 1 uA, from
* 0 V, where the operating point is found directly
alterparam s0 = 0
alterparam t1 = $&rise_start
alterparam s1 = $&rise_from
alterparam t2 = $&rise_end
alterparam s2 = $&rise_to
alterparam rsrc = 1k
alterparam ic_store = 0
alterparam iload = 1u
reset
tran 0.2u $&rise_end 0 0.2u
let v_rise = -1
let t_rise = -1
meas tran v_rise find v(store) when v(xdut.out)=v(xdut.hystb) rise=1 td=18u
meas tran t_rise when v(xdut.out)=v(xdut.hystb) rise=1 td=18u
let const.det_release = v_rise
let const.det_t_rise = t_rise
destroy $curplot

* Hold STORE at {level} V from its operating point with the core idle for the
* quiescent current, load the rail with {probe_ua} uA for the on-resistance, and
* keep that load while STORE falls to the top of the disconnect window, where the
* header's gate drive is lowest. Then ramp STORE down through disconnect with the
* probe at 1 uA.
setplot const
alterparam rsrc = 1e12
alterparam rwin = 1k
alterparam w0 = {level}
alterparam wt1 = 450u
alterparam w1 = {level}
alterparam wt2 = $&fall_start
alterparam w2 = $&fall_from
alterparam wt3 = $&fall_end
alterparam w3 = $&fall_to
alterparam pt1 = 400u
alterparam pt2 = 401u
alterparam pt3 = $&probe_end
alterparam pt4 = $&probe_off
alterparam p2 = {probe_ua}
alterparam p4 = 1
alterparam ic_store = {level}
alterparam iload = 0
reset
tran 0.2u $&fall_end 0 0.2u
let i_store = 0
let store_idle = -1
let load_idle = -1
let store_probe = -1
let load_probe = -1
let store_low = -1
let load_low = -1
let v_fall = -1
let t_fall = -1
meas tran i_store avg i(vwin) from=300u to=400u
meas tran store_idle find v(store) at=399u
meas tran load_idle find v(vload) at=399u
meas tran store_probe find v(store) at=449u
meas tran load_probe find v(vload) at=449u
meas tran store_low find v(store) at=$&low_at
meas tran load_low find v(vload) at=$&low_at
meas tran v_fall find v(store) when v(xdut.out)=v(xdut.hystb) fall=1 td=450u
meas tran t_fall when v(xdut.out)=v(xdut.hystb) fall=1 td=450u
let const.det_iq_na = -i_store * 1e9
let const.det_store_idle = store_idle
let const.det_load_idle = load_idle
let const.det_store_probe = store_probe
let const.det_load_probe = load_probe
let const.det_store_low = store_low
let const.det_load_low = load_low
let const.det_disconnect = v_fall
let const.det_t_fall = t_fall
destroy $curplot

* Take the window source and the probe off before the persistence check
alterparam rwin = 1e12
alterparam p2 = 0
alterparam p4 = 0
.include {ctl}/persist.ctl

setplot const
let det_code = code_trim
let det_trim_release = trim_release
if (det_t_rise lt rise_start + {settled} / {slope}) or (det_t_rise gt rise_end)
  echo detector: release outside its window
end
if (det_t_fall lt fall_start + {settled} / {slope}) or (det_t_fall gt fall_end)
  echo detector: disconnect outside its window
end
print det_code det_trim_release det_release det_disconnect det_iq_na
print det_store_idle det_load_idle det_store_probe det_load_probe det_store_low det_load_low
.endc
.end
"""


def osdi_lines(header):
    """osdi commands for the kit's compiled models, found beside the header's model libraries."""
    libraries = re.findall(r"^\s*\.lib\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not libraries:
        raise SweepError(f"{header} names no model library")
    folder = Path(libraries[0]).parent.parent / "osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise SweepError(f"no compiled models in {folder}")
    return [f"osdi {model}" for model in models]


def write_deck(folder, header, netlist):
    """The sweep deck and its start-up file in a folder of their own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(init + osdi_lines(header)) + "\n")
    deck = DECK.format(
        header=Path(header).resolve(), netlist=Path(netlist).resolve(),
        wake=BENCHES / "wake.inc", ctl=BENCHES / "ctl",
        rise_from=RISE_FROM, rise_to=RISE_TO, fall_from=FALL_FROM, fall_to=FALL_TO,
        slope=SLOPE, settled=SETTLED, level=STORE_LEVEL, probe_ua=PROBE_CURRENT * 1e6)
    path = folder / "detector.sp"
    path.write_text(deck)
    return path


def parse_log(text):
    """Figures of the sweep from ngspice's output, in V, A and ohms."""
    for line in text.splitlines():
        # A trial code that releases above the trim window fails its measurement by design.
        if re.match(r"Error: measure\s+trim_vr\b", line):
            continue
        if line.startswith("detector:") or line.startswith("Error:"):
            raise SweepError(line.strip())
        if "timestep too small" in line.lower():
            raise SweepError(line.strip())

    values = {}
    for name, key in FIGURES.items():
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SweepError(f"{name} printed {len(found)} times, not once")
        if not re.fullmatch(NUMBER, found[0]):
            raise SweepError(f"{name} = {found[0]} is not a number")
        values[key] = float(found[0])
        if not np.isfinite(values[key]):
            raise SweepError(f"{name} = {found[0]} is not finite")

    # reject the sentinels of a failed measurement
    for key in ("release", "disconnect", "trim_release", "store_idle", "load_idle",
                "store_probe", "load_probe", "store_low", "load_low"):
        if not 0 < values[key] < 2:
            raise SweepError(f"{key} = {values[key]} V: the measurement failed")
    if values["code"] != round(values["code"]) or not 0 <= values["code"] <= 15:
        raise SweepError(f"trim code {values['code']} is not one of 0 to 15")
    if values["load_idle"] < 0.9 * STORE_LEVEL:
        raise SweepError(f"the load rail is at {values['load_idle']:.3f} V at {STORE_LEVEL} V, so the macro is not released")
    if values["iq_na"] <= 0:
        raise SweepError(f"quiescent current of {values['iq_na']} nA flows out of STORE")

    if values["load_low"] < 0.9 * values["store_low"]:
        raise SweepError(f"the load rail is at {values['load_low']:.3f} V at STORE = {values['store_low']:.3f} V, "
                         "so the header is off where its low-level resistance is taken")

    probe_drop = values["store_probe"] - values["load_probe"]
    idle_drop = values["store_idle"] - values["load_idle"]
    low_drop = values["store_low"] - values["load_low"]
    return {
        "code": int(values["code"]),
        "trim_release": values["trim_release"],
        "release": values["release"],
        "disconnect": values["disconnect"],
        "hysteresis": values["release"] - values["disconnect"],
        "iq": values["iq_na"] * 1e-9,
        "ron": (probe_drop - idle_drop) / PROBE_CURRENT,
        "store_high": values["store_probe"],
        "ron_low": (low_drop - idle_drop) / PROBE_CURRENT,
        "store_low": values["store_low"],
    }


def measure(run_dir, header, netlist):
    """Run the wake-path sweep at the header's corner and return its figures."""
    deck = write_deck(Path(run_dir) / "detector", header, netlist)
    log = deck.parent / "detector.log"
    print(f"detector: simulating {deck}", flush=True)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT, timeout=1800)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}; see {log}")
    return parse_log(log.read_text())


def fit(measured):
    """detector.va parameters from the sweep's figures."""
    release = float(measured["release"])
    hysteresis = float(measured["hysteresis"])
    iq = float(measured["iq"])
    ron = float(measured["ron"])
    ron_low = float(measured["ron_low"])
    store_high = float(measured["store_high"])
    store_low = float(measured["store_low"])
    if not 0 < hysteresis < release:
        raise ValueError(f"hysteresis {hysteresis} V does not lie between 0 and the release level {release} V")
    if iq <= 0:
        raise ValueError(f"quiescent current {iq} A is not positive")
    if ron <= 0:
        raise ValueError(f"on-resistance {ron} ohm is not positive")
    if not store_low < store_high:
        raise ValueError(f"the low-level point at {store_low} V does not lie below the {store_high} V point")
    if not ron_low > ron:
        raise ValueError(f"on-resistance {ron_low} ohm at {store_low} V is not above {ron} ohm at {store_high} V")

    # header in triode: the conductance grows as STORE - vton, so that
    # ron x (store_high - vton) = ron_low x (store_low - vton)
    vton = (ron_low * store_low - ron * store_high) / (ron_low - ron)
    if not 0 < vton < store_low:
        raise ValueError(f"the header's fitted threshold {vton} V does not lie between 0 and {store_low} V")

    # detector.va places its loop's folds at these two levels itself
    return {
        "vrelease": release,
        "vdisconnect": release - hysteresis,
        "iq": iq,
        "ron": ron,
        "vron": store_high,
        "vton": vton,
        "goff": GOFF,
        "rdis": RDIS,
        "tau": TAU,
        "gain": GAIN,
    }


def instance_line(parameters):
    """Parameter text of a detector.va instance line."""
    order = ["vrelease", "vdisconnect", "iq", "ron", "vron", "vton", "goff", "rdis", "tau", "gain"]
    missing = [name for name in order if name not in parameters]
    if missing:
        raise KeyError(f"no value for {', '.join(missing)}")
    return " ".join(f"{name}={parameters[name]:.6g}" for name in order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER, else RUN_DIR/header.spice)")
    parser.add_argument("--netlist", help="cells (default $SIGNOFF_NETLIST, else RUN_DIR/cells.spice)")
    parser.add_argument("--reuse", action="store_true", help="fit from RUN_DIR/detector/detector.log without simulating")
    arguments = parser.parse_args(argv)
    if not arguments.run_dir:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    run_dir = Path(arguments.run_dir)

    # measure or read the sweep
    if arguments.reuse:
        log = run_dir / "detector" / "detector.log"
        print(f"detector: reading {log}", flush=True)
        measured = parse_log(log.read_text())
    else:
        header = arguments.header or os.environ.get("SIGNOFF_HEADER") or run_dir / "header.spice"
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST") or run_dir / "cells.spice"
        measured = measure(run_dir, header, netlist)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")

    # fit and write the instance parameters
    parameters = fit(measured)
    (run_dir / "detector.params").write_text(instance_line(parameters) + "\n")
    print(f"detector: instance parameters in {run_dir / 'detector.params'}", flush=True)
    print(f"code = {measured['code']}")
    print(f"release = {measured['release']:.6f}")
    print(f"disconnect = {measured['disconnect']:.6f}")
    print(f"hysteresis = {measured['hysteresis']:.6f}")
    print(f"iq_na = {measured['iq'] * 1e9:.2f}")
    print(f"ron_ohm = {measured['ron']:.1f}")
    print(f"store_low = {measured['store_low']:.6f}")
    print(f"ron_low_ohm = {measured['ron_low']:.1f}")
    print(f"vton = {parameters['vton']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
