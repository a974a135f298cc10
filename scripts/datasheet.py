"""Datasheet from a whole sign-off run."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ", "slow_cold", "fast_hot")
MACRO = "skov_harvest"
CORE = "rect_core"

# signoff's netlist column. In this project a cell's configured netlist is
# always its extracted layout, so "configured" reads as extracted.
VIEWS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}
MODEL_BENCH = "model"
# The model_fit bench prints a figure of the fitted laws alone.
MODEL_FIT_BENCH = "model_fit"
# Benches whose deck holds rect_core alone.
CORE_BENCHES = ("rect", "rect_low")
# Benches whose deck holds the whole macro (benches/wake.inc): there signoff
# reads "schematic" for the wake path, while rect_core inside it is always
# simulated from its extraction.
MACRO_BENCHES = ("thr", "iq", "ramp", "on", "top")
MACRO_VIEW = "schematic wake path, extracted core"

# signoff's item status, as the datasheet words it
STATUS = {"pass": "met", "fail": "missed"}

# Files that the model bench leaves in each corner's run folder
MODEL_FILES = {
    "curve.csv": ("peak_mv", "vout_model_v", "vout_core_v"),
    "iv.csv": ("position", "ladder_v", "vd_v", "i_a"),
    "cold.csv": ("t_us", "store_v", "vload_v"),
}
MODEL_FIGURES = ("eta_pct", "err_pct", "t_cold_us")
CORE_PEAKS_MV = (250, 300, 350)
# Conditions of a bench's figures that a row's name does not give: thr takes
# the release level on a ramp, and a faster rise releases higher.
BENCH_CONDITIONS = {"thr": "on a 1 mV/us ramp"}
ETA_SWING_V = 0.1
POSITIONS = 10

# The main curves in doc/ and the run that each was drawn from; "{run}" is
# the run that the datasheet is written from, and the others are recorded
# runs (doc/runs.rst).
CURVES = (
    ("rect_model.png", "Rectifier output into 1 uA against RF peak, model and extracted core",
     "model bench of {run}"),
    ("qd_iv.png", "Quasi-diode I-V at the ten ladder positions, with eta at +-100 mV", "model bench of {run}"),
    ("cold_start.png", "Cold start into 1 nF at 350 mV peak, model", "model bench of {run}"),
    ("release_temp.png", "Release and disconnect levels against temperature, typ, trimmed at 35 C",
     "make run-release-temp, 2026-12-25, schematic wake path, extracted core"),
    ("trim_codes.png", "Release level at 35 C against trim code, typ",
     "make run-trim-codes, 2026-12-25, schematic, first-cut wake path, whose divider has not changed since"),
    ("top_typ.png", "STORE, VLOAD and OUT through release, whole macro from RF at typ",
     "signoff sim signoff/skov_harvest.toml top --corner typ, 2026-12-26, schematic wake path, extracted core"),
    ("rect_core_layout.png", "Layout of the rectifier core", "layout/rect_core.py, the drawn core"),
)

INTRO = (
    "SKOV-HARVEST is the RF energy-harvesting front end of a batteryless 915 MHz sensor tag on IHP SG13G2. "
    "A five-stage Dickson pump of PMOS quasi-diodes, each in its own n-well biased from the pump ladder, "
    "rectifies 350 mV peak at the pump input into the storage node STORE, which must hold at least 1.2 V "
    "at 1 uA. A nanoamp wake-up path with a trimmed release level of 1.00 V on a 1 mV/us ramp keeps the sensor core's rail "
    "VLOAD off until STORE can carry it, and then switches it on through an hv PMOS header. The macro has "
    "one supply, STORE, and no clocked logic. The 50 ohm source reaches the pump through an off-chip "
    "L-match whose inductor has a Q of 30.")

PORTS = """| port | direction | function |
|---|---|---|
| RF | input | pump input, fed from the antenna through the off-chip L-match |
| STORE | supply | storage node and the macro's only supply, 0 to 1.4 V, 1 nF off chip |
| VLOAD | output | the sensor core's rail, switched from STORE |
| T0 to T3 | input | static trim straps, tied to STORE (one) or VSS (zero); T0 is the least significant |
| VSS | ground | substrate and ground |
"""


class DatasheetError(Exception):
    pass


def report(message):
    print(f"datasheet: {message}", flush=True)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def need_file(path, what=""):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist{what}")
    return path


# Configurations

def read_toml(path):
    try:
        return tomllib.loads(need_file(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_rows(path):
    """The [[spec]] rows of the locked limits, in their order."""
    rows = read_toml(path).get("spec")
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return rows


def read_own_rows(path):
    """The project's own [[spec]] rows of a configuration, marked as such."""
    return [dict(row, own=True) for row in read_toml(path).get("spec", [])]


def read_corners(path):
    corners = read_toml(path).get("corner")
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    return {corner["name"]: corner for corner in corners}


def bench_of(row):
    return row.get("figure", "").split(".")[0]


def row_corners(row, corners):
    return tuple(row.get("corners", corners))


def need_extracted_core(path):
    """Fail unless the configuration simulates rect_core from an extraction, as VIEWS assumes."""
    cells = [cell for cell in read_toml(path).get("cell", []) if cell.get("name") == CORE]
    if not cells or not cells[0].get("extracted"):
        raise DatasheetError(f"{path} gives {CORE} no extracted netlist, and the datasheet names the core "
                             "extracted in every bench that holds it")


# Sign-off output

def read_values(path):
    """{row: [(where, value, netlist)]} from signoff's values.csv."""
    path = need_file(path, "; run signoff first")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value and netlist")
        for line in reader:
            value = number(line["value"], f"{path}: {line['row']} at {line['where']}")
            if line["netlist"] not in VIEWS:
                raise DatasheetError(f"{path}: {line['row']} has the netlist {line['netlist']!r}")
            found.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return found


def read_report(path):
    """signoff's report.json, with its checks and figures."""
    path = need_file(path, "; run signoff first")
    try:
        data = json.loads(path.read_text())
        data["checks"]["spec"]["items"]
        data["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a report of a whole run with a spec check ({error})") from None
    return data


def spec_status(data, path):
    """{row: verdict} of the spec check. A stretch row gates nothing, so signoff
    gives it no item and words its verdict in a note instead."""
    found = {}
    for item in data["checks"]["spec"]["items"]:
        if item.get("status") not in STATUS:
            raise DatasheetError(f"{path}: row {item.get('name')} has the status {item.get('status')!r}")
        found[item["name"]] = STATUS[item["status"]] + (", pending" if item.get("pending") else "")
    for note in data["checks"]["spec"].get("notes", []):
        stretch = re.match(r"stretch row (\S+), (met|missed|measured|not measured)\b", note)
        if stretch:
            found[stretch[1]] = f"{stretch[2]} (stretch)"
    return found


def report_figure(data, name, path):
    if name not in data["figures"]:
        raise DatasheetError(f"{path} has no figure {name}")
    return number(data["figures"][name], f"{path}: {name}")


def check_input(data, path, name, file):
    """Fail unless the run read exactly this file."""
    recorded = data.get("inputs", {}).get(name)
    if recorded is None:
        raise DatasheetError(f"{path} does not list {name} among the run's inputs")
    if hashlib.sha256(need_file(file).read_bytes()).hexdigest() != recorded:
        raise DatasheetError(f"{file} is not the file that the run read as {name}; run the sign-off again")


def read_log(path, names):
    """{name: value} of the 'name = number' lines of a run's log."""
    path = need_file(path)
    found = {}
    for number_, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.match(r"\s*(\w+)\s*=\s*(\S*)", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise DatasheetError(f"{path}:{number_}: {match[1]} is printed more than once")
        found[match[1]] = number(match[2], f"{path}:{number_}: {match[1]}")
    return found


def need_figures(path, found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return found


def measured_at(rows, values, bench, corner):
    """{figure name: (value, netlist)} that the bench's rows have at the corner."""
    found = {}
    for row in rows:
        if bench_of(row) != bench:
            continue
        for where, value, netlist in values.get(row["name"], []):
            if where == corner:
                found[row["figure"].split(".", 1)[1]] = (value, netlist)
    return found


def row_cases(row, corners):
    """[(where, run folder)] of each run of the row, as signoff run names them:
    the corner alone, or with the row's one at key and its level as the
    configuration writes it ('typ temp=0', 'typ_temp_0' for temp = [0, 70])."""
    at = row.get("at")
    if not at:
        return [(corner, corner) for corner in row_corners(row, corners)]
    if len(at) != 1:
        raise DatasheetError(f"row {row['name']}: the datasheet reads the runs of one at key, not {sorted(at)}")
    (key, levels), = at.items()
    levels = levels if isinstance(levels, list) else [levels]
    return [(f"{corner} {key}={level}", f"{corner}_{key}_{level}")
            for corner in row_corners(row, corners) for level in levels]


def fill_from_logs(rows, values, corners, spec, netlist):
    """signoff keeps no figure at all of a row one of whose runs printed none.
    For a row of the core's own benches, take each run's figure from its log
    where it printed one; return the rows so filled."""
    filled = []
    for row in rows:
        bench = bench_of(row)
        if bench not in CORE_BENCHES or row["name"] in values:
            continue
        name = row["figure"].split(".", 1)[1]
        found = []
        for where, folder in row_cases(row, corners):
            figures = read_log(spec / bench / folder / "run.log", {name})
            if name in figures:
                found.append((where, figures[name], netlist))
        if found:
            values[row["name"]] = found
            filled.append(row["name"])
    return filled


def agree(path, log, measured):
    """Fail unless the log prints the figures that signoff took from it."""
    for name, (value, _) in measured.items():
        printed = need_figures(path, log, (name,))[name]
        if not math.isclose(printed, value, rel_tol=1e-3, abs_tol=1e-12):
            raise DatasheetError(f"{path} prints {name} = {printed:g}, but the run's values hold {value:g}")


# Match and rule margins

def read_match(path):
    """Match loss and pump input impedance from the header that scripts/match.py writes."""
    lines = need_file(path).read_text().splitlines()
    header = [line for line in lines if line.startswith("*")]
    if not any("Generated by scripts/match.py" in line for line in header):
        raise DatasheetError(f"{path} was not written by scripts/match.py")
    loss = [re.search(r"match loss (\S+) dB", line) for line in header]
    loss = [found[1] for found in loss if found]
    source = [re.search(r"Extracted pump input at (\w+), .*: (\S+) (\S+)j ohm", line) for line in header]
    source = [found for found in source if found]
    if len(loss) != 1 or len(source) != 1:
        raise DatasheetError(f"{path}: the header lacks its match loss or its pump input impedance")
    found = source[0]
    return {"loss_db": number(loss[0], f"{path}: match loss"), "corner": found[1],
            "impedance": complex(number(found[2], f"{path}: resistance"), number(found[3], f"{path}: reactance"))}


def run_margins(gds):
    """Output of scripts/rule_margins.py on the core's GDS."""
    need_file(gds)
    command = [sys.executable, str(ROOT / "scripts" / "rule_margins.py"), str(gds), "--cell", CORE]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"rule_margins.py failed on {gds}: {result.stderr.strip()}")
    return result.stdout


def read_margins(text):
    """[(rule, requirement, found, margin)] from the output of scripts/rule_margins.py."""
    figures, rules = {}, []
    for line in text.splitlines():
        if not line.strip():
            continue
        if not line.startswith("rule_margins: "):
            match = re.fullmatch(r"(\S+)_(space|distance|margin)_um = (\S+)", line)
            if not match:
                raise DatasheetError(f"rule margins: cannot read the line {line!r}")
            figures[(match[1], match[2])] = number(match[3], f"rule margins: {match[1]}")
            continue
        message = line[len("rule_margins: "):]
        wide = re.fullmatch(r"(\S+) \((.+)\): (.+)", message)
        if message.startswith("measuring cell ") or message.endswith(": no shapes"):
            continue
        if message == "no N+ Activ lies outside an n-well, so LU.b has nothing to measure":
            rules.append(("LU.b", "N+ within 20 um of a substrate tie", "no N+ outside an n-well", "nothing to measure"))
        elif message.startswith("LU.b: N+ lies at most "):
            limit = re.search(r"limit (\S+) um$", message)
            if not limit:
                raise DatasheetError(f"rule margins: cannot read the line {line!r}")
            rules.append(("LU.b", f"N+ within {limit[1]} um of a substrate tie", ("LU.b", "distance"), ("LU.b", "margin")))
        elif "the kit's rule deck has no wide-line rule" in message:
            rules.append((message.split(":")[0], "no wide-line rule in the kit's deck", "not measured", ""))
        elif wide:
            rule, terms, result = wide.groups()
            space = re.match(r"(\S+) um beside", terms)
            within = re.fullmatch(r"no neighbour within (\S+) um", result)
            if result.startswith("closest "):
                rules.append((rule, terms, (rule, "space"), (rule, "margin")))
            elif within and space:
                reach = number(within[1], f"rule margins: {rule}")
                rules.append((rule, terms, f"none within {reach:g} um",
                              f"more than {reach - number(space[1], rule):.2f} um"))
            elif result == "no line is that wide":
                rules.append((rule, terms, "no line that wide", ""))
            else:
                raise DatasheetError(f"rule margins: cannot read the line {line!r}")
        else:
            raise DatasheetError(f"rule margins: cannot read the line {line!r}")
    if not rules:
        raise DatasheetError("rule margins: the output names no rule")

    # Take the numbers from the figure lines, which every measured rule must have
    table = []
    for rule, terms, found, margin in rules:
        if isinstance(found, tuple):
            if found not in figures or margin not in figures:
                raise DatasheetError(f"rule margins: {rule} is measured but its figures are not printed")
            found, margin = f"{figures.pop(found):.3f} um", f"{figures.pop(margin):.3f} um"
        table.append((rule, terms, found, margin))
    if figures:
        raise DatasheetError(f"rule margins: figures of no measured rule: {sorted(figures)}")
    return table


# Model bench files

def read_table_csv(path, columns, optional=()):
    """{column: [value or None]} of a CSV file with exactly these columns."""
    path = need_file(path, "; the model bench leaves it in each corner's run folder")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(name.strip() for name in header) != columns:
            raise DatasheetError(f"{path}: the columns are {header}, not {', '.join(columns)}")
        table = {name: [] for name in columns}
        for line_number, line in enumerate(reader, 2):
            if not line:
                continue
            if len(line) != len(columns):
                raise DatasheetError(f"{path}:{line_number}: {len(line)} values for {len(columns)} columns")
            for name, text in zip(columns, line):
                if not text.strip() and name in optional:
                    table[name].append(None)
                else:
                    table[name].append(number(text, f"{path}:{line_number}: {name}"))
    if len(table[columns[0]]) < 2:
        raise DatasheetError(f"{path} holds fewer than two lines of figures")
    return table


def check_range(path, name, values, low, high, hint):
    outside = [value for value in values if value is not None and not low <= value <= high]
    if outside:
        raise DatasheetError(f"{path}: {name} of {outside[0]:g} lies outside {low:g} to {high:g} ({hint})")


def rising(path, name, values):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise DatasheetError(f"{path}: {name} does not rise from line to line")


def read_curve(path):
    """Rectifier output at 1 uA against RF peak, model and extracted core."""
    table = read_table_csv(path, MODEL_FILES["curve.csv"], optional=("vout_core_v",))
    rising(path, "peak_mv", table["peak_mv"])
    check_range(path, "peak_mv", table["peak_mv"], 50, 1000, "millivolts expected")
    # The bench's load is an ideal 1 uA sink, so a pump that cannot feed 1 uA
    # even into 0 V reads below 0 V (down to -1.5 V at 150 mV peak, slow_cold).
    # Above, ten ideal diodes give at most ten times the peak.
    for name in ("vout_model_v", "vout_core_v"):
        for peak, value in zip(table["peak_mv"], table[name]):
            check_range(path, name, [value], -2.0, 10 * peak / 1000, f"volts expected at {peak:g} mV peak")
    for peak in CORE_PEAKS_MV:
        near = [core for mv, core in zip(table["peak_mv"], table["vout_core_v"]) if abs(mv - peak) < 0.5]
        if not near or near[0] is None:
            raise DatasheetError(f"{path}: no extracted core figure at {peak} mV peak")
    return table


def read_iv(path):
    """{(position, ladder_v): (vd_v, i_a)} of the quasi-diode sweeps."""
    table = read_table_csv(path, MODEL_FILES["iv.csv"])
    check_range(path, "vd_v", table["vd_v"], -1.0, 1.0, "volts expected")
    # 66 mA at +0.3 V at fast_hot, where the second diodes' wells sit two
    # stages down and their junctions conduct as well.
    check_range(path, "i_a", table["i_a"], -1.0, 1.0, "amperes expected")
    check_range(path, "ladder_v", table["ladder_v"], 0.0, 2.0, "volts expected")
    sweeps = {}
    for position, ladder, vd, current in zip(table["position"], table["ladder_v"], table["vd_v"], table["i_a"]):
        if position != int(position) or not 1 <= position <= POSITIONS:
            raise DatasheetError(f"{path}: position {position:g} is not one of 1 to {POSITIONS}")
        sweep = sweeps.setdefault((int(position), ladder), ([], []))
        sweep[0].append(vd)
        sweep[1].append(current)
    if {position for position, _ in sweeps} != set(range(1, POSITIONS + 1)):
        raise DatasheetError(f"{path}: the sweeps do not cover the {POSITIONS} ladder positions")
    for key, (vd, _) in sweeps.items():
        rising(path, f"vd_v of position {key[0]} at {key[1]:g} V", vd)
        if vd[0] > -ETA_SWING_V or vd[-1] < ETA_SWING_V:
            raise DatasheetError(f"{path}: the sweep of position {key[0]} at {key[1]:g} V "
                                 f"does not span -{ETA_SWING_V:g} to {ETA_SWING_V:g} V")
    return sweeps


def eta(vd, current, swing=ETA_SWING_V):
    """IF/(IF+|IR|) at +-swing, vd anode minus cathode and current from anode to cathode."""
    forward = float(_interpolate(swing, vd, current))
    reverse = float(_interpolate(-swing, vd, current))
    if forward <= 0 or reverse >= 0:
        raise DatasheetError(f"the sweep carries {forward:.3g} A at +{swing:g} V and {reverse:.3g} A "
                             f"at -{swing:g} V, which is no diode forward and reverse")
    return forward / (forward - reverse)


def _interpolate(x, xs, ys):
    for index in range(1, len(xs)):
        if xs[index] >= x:
            fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    raise DatasheetError(f"{x:g} V lies outside the sweep")


def read_cold(path):
    """The model's cold start into 1 nF: time, STORE and VLOAD."""
    table = read_table_csv(path, MODEL_FILES["cold.csv"])
    rising(path, "t_us", table["t_us"])
    check_range(path, "t_us", table["t_us"], 0, 1e6, "microseconds expected")
    # STORE has no shunt in the model's cold start, and ten ideal diodes give
    # at most ten times its 350 mV peak.
    for name in ("store_v", "vload_v"):
        check_range(path, name, table[name], -0.1, 3.5, "volts expected")
    return table


# Text

def fmt(value):
    return f"{value:.4g}"


def view(row, netlist):
    """Schematic, extracted or model, for one figure of a row."""
    bench = bench_of(row)
    if bench == MODEL_FIT_BENCH:
        return "model"
    if bench == MODEL_BENCH:
        # the model bench's netlist holds the extracted core, as the macro's benches do
        return "model against extracted core" if netlist == "schematic" else f"model against {VIEWS[netlist]}"
    if bench in MACRO_BENCHES and netlist == "schematic":
        return MACRO_VIEW
    return VIEWS[netlist]


def margin(row, value):
    """Distance inside the limits; negative outside."""
    bounds = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    return min(bounds) if bounds else 0.0


def worst(row, figures):
    return min(figures, key=lambda figure: margin(row, figure[1]))


def limit_text(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return ", ".join(parts) or "printed only"


def views_of(row, figures):
    return sorted({view(row, netlist) for _, _, netlist in figures})


def figures_at(figures, corner):
    """The figures of one corner, its mismatch samples included."""
    return [figure for figure in figures if figure[0].split()[0] == corner]


def figures_of_case(figures, where):
    """The figures of one run of row_cases, a corner's or one at-case's, its
    mismatch samples included."""
    return [figure for figure in figures if figure[0] == where or figure[0].startswith(where + " ")]


def corner_text(row, figures, corner, mixed=False, corners=CORNERS):
    if corner not in row_corners(row, corners):
        return "-"
    chosen = figures_at(figures, corner)
    values = [value for _, value, _ in chosen]
    if not values:
        return "not measured"
    if len(values) == 1:
        text = fmt(values[0])
    else:
        kind = "samples" if any("sample" in where for where, _, _ in chosen) else "values"
        text = f"{fmt(min(values))} to {fmt(max(values))} ({len(values)} {kind})"
    if mixed:
        text += " (" + ", ".join(views_of(row, chosen)) + ")"
    return text


def status_text(row, statuses, measured=True):
    """signoff's verdict on the row; 'not measured' where it printed no figure."""
    if row["name"] not in statuses:
        raise DatasheetError(f"the run's spec check has no item or note for the row {row['name']}")
    verdict = statuses[row["name"]]
    if measured:
        return verdict
    return "not measured" + "".join(part for part in (", pending", " (stretch)") if part in verdict)


def row_label(row):
    """The row's name, with the condition of its bench where the name lacks one."""
    condition = BENCH_CONDITIONS.get(row["figure"].split(".")[0])
    return row["name"] + (f" ({condition})" if condition else "") + (" (own)" if row.get("own") else "")


def table(rows, values, statuses=None, corners=CORNERS):
    lines = ["| Row | Limit | Unit | View | " + " | ".join(corners) + " | Worst | Status |",
             "|---|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        figures = values.get(row["name"], [])
        views = views_of(row, figures)
        mixed = len(views) > 1
        cells = [corner_text(row, figures, corner, mixed, corners) for corner in corners]
        if figures:
            where, value, netlist = worst(row, figures)
            worst_text = f"{fmt(value)} at {where}" + (f" ({view(row, netlist)})" if mixed else "")
            # a corner without a figure may hide the worst: say so rather than name a worst
            unmeasured = [where for where, _ in row_cases(row, corners) if not figures_of_case(figures, where)]
            if unmeasured:
                worst_text = "no figure at " + ", ".join(unmeasured)
            if "min" not in row and "max" not in row:
                worst_text = "-"
            status = status_text(row, statuses) if statuses is not None else ""
        else:
            worst_text = "-"
            status = status_text(row, statuses, measured=False) if statuses is not None else "not measured"
        name = row_label(row)
        view_text = "mixed" if mixed else "".join(views) or "-"
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {view_text} | "
                     + " | ".join(cells) + f" | {worst_text} | {status} |")
    return "\n".join(lines) + "\n"


def phrase(name):
    if name == MACRO_VIEW:
        return "the schematic wake path with the extracted core"
    if name.startswith("model against "):
        return "the model against " + phrase(name[len("model against "):])
    if name == "extracted core":
        return "the extracted core"
    text = name.replace("extracted", "the extracted layout").replace("schematic", "the schematic")
    return text if text.startswith("the ") else "the " + text


def provenance(rows, values):
    """One sentence that counts the rows of each view."""
    counts = {}
    for row in rows:
        for name in views_of(row, values.get(row["name"], [])):
            counts[name] = counts.get(name, 0) + 1
    if not counts:
        return "No row has a figure yet."
    parts = [f"{phrase(name)} ({count} {'row' if count == 1 else 'rows'})" for name, count in sorted(counts.items())]
    if len(parts) > 1:
        parts[-1] = "and " + parts[-1]
    return "Figures are from " + (", " if len(parts) > 2 else " ").join(parts) + "."


def filled_text(names):
    """Say which rows' figures came from the benches' logs (fill_from_logs)."""
    if not names:
        return ""
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return (" signoff keeps no figure of a row one of whose runs printed none, so the figures of "
            + listed + " are taken from the bench's log at each corner where it printed one.")


def figure_table(lines, corners):
    """Markdown table of (figure, {corner: text}, view, source)."""
    out = ["| Figure | " + " | ".join(corners) + " | View | Source |",
           "|---|" + "---|" * len(corners) + "---|---|"]
    for name, cells, view_text, source in lines:
        out.append(f"| {name} | " + " | ".join(cells.get(corner, "-") for corner in corners)
                   + f" | {view_text} | {source} |")
    return "\n".join(out) + "\n"


# Collection

class Run:
    """Everything that the datasheet reads from one whole run."""

    def __init__(self, build, gds, margins=None, root=ROOT, match=None):
        self.build = Path(build)
        self.macro_spec = self.build / MACRO / "spec"
        signoff = root / "signoff"
        self.corners = tuple(read_corners(signoff / f"{MACRO}.limits.toml"))
        self.rows = read_rows(signoff / f"{MACRO}.limits.toml") + read_own_rows(signoff / f"{MACRO}.toml")
        self.core_rows = read_rows(signoff / f"{CORE}.limits.toml") + read_own_rows(signoff / f"{CORE}.toml")
        self.corner_vdd = {name: corner["vdd"] for name, corner in read_corners(signoff / f"{MACRO}.limits.toml").items()}
        need_extracted_core(signoff / f"{MACRO}.toml")
        need_extracted_core(signoff / f"{CORE}.toml")

        report("reading the macro's run")
        self.values = read_values(self.macro_spec / "values.csv")
        self.filled = fill_from_logs(self.rows, self.values, self.corners, self.macro_spec, "configured")
        macro_report = self.build / MACRO / "report.json"
        self.macro_data = read_report(macro_report)
        self.statuses = spec_status(self.macro_data, macro_report)

        report("reading the core's run")
        self.core_values = read_values(self.build / CORE / "spec" / "values.csv")
        self.core_filled = fill_from_logs(self.core_rows, self.core_values, self.corners,
                                          self.build / CORE / "spec", "layout")
        core_report = self.build / CORE / "report.json"
        self.core_data = read_report(core_report)
        self.core_statuses = spec_status(self.core_data, core_report)
        self.area = report_figure(self.core_data, f"{CORE}.area_um2", core_report)
        self.wiring = report_figure(self.core_data, f"{CORE}.wiring_fF", core_report)

        report("reading the match")
        match_file = match or root / "benches" / "match.inc"
        check_input(self.macro_data, macro_report, "benches/match.inc", match_file)
        self.match = read_match(match_file)

        report("reading the rule margins")
        if margins is None:
            check_input(self.core_data, core_report, f"build/gds/{CORE}.gds", gds)
            margins = run_margins(gds)
        self.margins = read_margins(margins)

        report("reading the benches' logs")
        self.rect = self.bench_logs("rect", ("pav_dbm", "rf_peak_mv"))
        self.iq = self.iq_logs()
        self.model = self.model_files()

    def log_path(self, bench, corner):
        return self.macro_spec / bench / corner / "run.log"

    def bench_logs(self, bench, names):
        """{corner: (figures, view) or None where the bench's rows were left unmeasured}."""
        found = {}
        for corner in self.corners:
            measured = measured_at(self.rows, self.values, bench, corner)
            if not measured:
                found[corner] = None
                continue
            path = self.log_path(bench, corner)
            figures = read_log(path, set(names) | set(measured))
            agree(path, figures, measured)
            need_figures(path, figures, names)
            found[corner] = (figures, view({"figure": f"{bench}.x"}, next(iter(measured.values()))[1]))
        return found

    def iq_logs(self):
        """Quiescent current and hold-up time at each corner where iq ran."""
        found = {}
        for corner in self.corners:
            path = self.log_path("iq", corner)
            measured = measured_at(self.rows, self.values, "iq", corner)
            if not measured:
                if path.parent.is_dir():
                    found[corner] = None
                continue
            figures = read_log(path, {"i_na", "t_hold_us"} | set(measured))
            agree(path, figures, measured)
            need_figures(path, figures, ("i_na",))
            if "t_hold_us" not in figures:
                late = re.search(r"no disconnect within (\d+) us of the feed stopping", path.read_text())
                if not late:
                    raise DatasheetError(f"{path} prints no t_hold_us and no reason for it")
                figures["t_hold_late_us"] = float(late[1])
            found[corner] = (figures, view({"figure": "iq.x"}, next(iter(measured.values()))[1]))
        if not found:
            raise DatasheetError(f"{self.macro_spec / 'iq'} holds no corner's run")
        return found

    def model_files(self):
        """{corner: {...}} from the model bench, which the model rows need at each of their corners."""
        model_rows = [row for row in self.rows if bench_of(row) == MODEL_BENCH]
        if not model_rows:
            return {}
        found = {}
        for corner in sorted({corner for row in model_rows for corner in row_corners(row, self.corners)},
                             key=self.corners.index):
            folder = self.macro_spec / MODEL_BENCH / corner
            if not folder.is_dir():
                raise DatasheetError(f"{folder} does not exist, and the specification's model rows need the "
                                     f"model bench's curve.csv, iv.csv and cold.csv there")
            entry = {"curve": read_curve(folder / "curve.csv"), "iv": read_iv(folder / "iv.csv"),
                     "cold": read_cold(folder / "cold.csv")}
            measured = measured_at(self.rows, self.values, MODEL_BENCH, corner)
            if measured:
                # a command bench's output is command.log
                path = folder / "command.log"
                entry["figures"] = read_log(path, set(MODEL_FIGURES) | set(measured))
                agree(path, entry["figures"], measured)
                need_figures(path, entry["figures"], MODEL_FIGURES)
            found[corner] = entry
        return found


# Document

def other_figures(run, name):
    corners = run.corners
    lines = []

    cells, views = {}, set()
    for corner, entry in run.rect.items():
        if entry is None:
            cells[corner] = "not measured"
            continue
        figures, view_text = entry
        cells[corner] = f"{figures['pav_dbm']:.2f} dBm at {figures['rf_peak_mv']:.1f} mV peak"
        views.add(view_text)
    lines.append(("Available source power for 350 mV peak at the pump input (sensitivity)", cells,
                  ", ".join(sorted(views)) or "-", f"rect bench, {name}"))

    current, hold, views = {}, {}, set()
    for corner in corners:
        if corner not in run.iq:
            current[corner] = hold[corner] = "not run"
            continue
        entry = run.iq[corner]
        if entry is None:
            current[corner] = hold[corner] = "not measured"
            continue
        figures, view_text = entry
        views.add(view_text)
        current[corner] = f"{figures['i_na']:.1f} nA at {run.corner_vdd[corner]:g} V"
        hold[corner] = (f"{figures['t_hold_us']:.0f} us" if "t_hold_us" in figures
                        else f"more than {figures['t_hold_late_us']:.0f} us")
    view_text = ", ".join(sorted(views)) or "-"
    lines.append(("Current into STORE at the corner's level, core idle, RF off", current, view_text,
                  f"iq bench, {name}"))
    lines.append(("Hold-up time of 1 nF into the 1 uA core after the feed stops", hold, view_text,
                  f"iq bench, {name}"))

    if run.model:
        etas = {}
        for corner in corners:
            entry = run.model.get(corner)
            etas[corner] = f"{entry['figures']['eta_pct']:.1f} %" if entry and "figures" in entry else "not measured"
        lines.append(("Quasi-diode eta of the model's diode law (eta_pct)", etas, "model", f"model bench, {name}"))

    return figure_table(lines, corners)


def single_figures(run, name):
    """Figures that hold at every corner: the match and the drawn core."""
    match = run.match
    impedance = match["impedance"]
    sign = "-" if impedance.imag < 0 else "+"
    lines = ["| Figure | Value | View | Source |", "|---|---|---|---|",
             f"| Match loss, inductor Q of 30 | {match['loss_db']:.2f} dB | extracted, at {match['corner']} | "
             f"`make match` (pump input {impedance.real:.4g} {sign} j{abs(impedance.imag):.4g} ohm), "
             "the match that the run used at every corner |",
             f"| Area of the drawn core | {run.area:.0f} um2 | extracted | LVS of the rect_core sign-off, {name} |",
             f"| Wiring capacitance of the core | {run.wiring:.0f} fF | extracted | "
             f"extraction of the rect_core sign-off, {name} |"]
    return "\n".join(lines) + "\n"


def model_table(run, name):
    if not run.model:
        return ""
    lines = ["| Corner | " + " | ".join(f"{peak} mV peak" for peak in CORE_PEAKS_MV) + " |",
             "|---|" + "---|" * len(CORE_PEAKS_MV)]
    for corner, entry in run.model.items():
        curve = entry["curve"]
        cells = []
        for peak in CORE_PEAKS_MV:
            index = next(index for index, mv in enumerate(curve["peak_mv"]) if abs(mv - peak) < 0.5)
            cells.append(f"{curve['vout_model_v'][index]:.3f} V model, {curve['vout_core_v'][index]:.3f} V extracted")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return ("Rectifier output at 1 uA from the model and from the extracted core, model bench of "
            f"{name}:\n\n" + "\n".join(lines) + "\n")


def margins_table(run):
    lines = ["| Rule | Requirement | Found | Margin |", "|---|---|---|---|"]
    for rule, terms, found, margin_text in run.margins:
        lines.append(f"| {rule} | {terms} | {found} | {margin_text or '-'} |")
    return "\n".join(lines) + "\n"


def render_table(run, name):
    """The specification rows alone, for the README."""
    return (f"<!-- Generated by scripts/datasheet.py from {name}; do not edit, run make datasheet. -->\n\n"
            + provenance(run.rows, run.values) + filled_text(run.filled) + "\n\n"
            + table(run.rows, run.values, run.statuses, run.corners))


def curves_section(doc, name):
    """Links to the plots in doc/, each with its run; a missing one fails."""
    lines = ["## Curves", ""]
    for file, title, source in CURVES:
        need_file(doc / file, "; run make plots")
        lines += [f"![{title}]({file})", "", f"{title} ({source.format(run=name)}).", ""]
    return "\n".join(lines)


def render(run, name):
    """The datasheet's text; its first line says what wrote it and from which run."""
    corners = run.corners
    parts = [
        f"<!-- Generated by scripts/datasheet.py from {name}; do not edit, run make datasheet. -->",
        "",
        "# SKOV-HARVEST datasheet",
        "",
        INTRO,
        "",
        f"Every figure below comes from {name} unless its line names another source, and each says "
        "whether it is from the schematic, the extracted layout or the model.",
        "",
        "## Ports",
        "",
        PORTS,
        "## Specification rows",
        "",
        provenance(run.rows, run.values) + filled_text(run.filled)
        + " The status is the sign-off's verdict on each row. \"not measured\" "
        "means that the run printed no figure for the row at that corner, and a dash marks a corner at which "
        "the row does not apply. Rows marked (own) are the project's own.",
        "",
        table(run.rows, run.values, run.statuses, corners),
        "## Drawn rectifier core",
        "",
        "The rect_core sign-off judges the drawn core on its own, with its DRC, LVS and extraction, and "
        "simulates the rect bench on the extracted netlist." + filled_text(run.core_filled),
        "",
        table(run.core_rows, run.core_values, run.core_statuses, corners),
        "## Other figures",
        "",
        "These figures are no rows of the specification. Where a figure is given at one corner only, it was "
        "made there alone.",
        "",
        other_figures(run, name),
        single_figures(run, name),
    ]
    model = model_table(run, name)
    if model:
        parts += ["## Model against the extracted core", "", model]
    parts += [
        "## Rule margins",
        "",
        "scripts/rule_margins.py measures two of the kit's rules on the drawn layout, the GDS that the "
        f"rect_core sign-off of {name} judged. The sign-off's DRC remains the rule gate.",
        "",
        margins_table(run),
        curves_section(ROOT / "doc", name),
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="name of the run, for the first line and every figure's source")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the run's skov_harvest and rect_core outputs")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / f"{CORE}.gds")
    parser.add_argument("--match", type=Path, default=ROOT / "benches" / "match.inc")
    parser.add_argument("--margins", type=Path, help="saved output of scripts/rule_margins.py, in place of a run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "datasheet_table.md",
                        help="file for the specification rows alone")
    arguments = parser.parse_args(argv)

    report(f"reading the run in {arguments.build}")
    try:
        margins = need_file(arguments.margins).read_text() if arguments.margins else None
        run = Run(arguments.build, arguments.gds, margins, match=arguments.match)
        text = render(run, arguments.run)
        rows = render_table(run, arguments.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    arguments.table.write_text(rows)
    report(f"wrote {arguments.output} and {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
