"""Datasheet table from the figures of a whole sign-off run."""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ", "slow_cold", "fast_hot")

# signoff's netlist column. In this project a cell's configured netlist is
# always its extracted layout, so "configured" reads as extracted.
VIEWS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}
MODEL_BENCH = "model"
# Benches whose deck holds the whole macro (benches/wake.inc): there signoff
# reads "schematic" for the wake path, while rect_core inside it is always
# simulated from its extraction.
MACRO_BENCHES = ("thr", "iq", "ramp", "on", "top")
MACRO_VIEW = "schematic wake path, extracted core"


class DatasheetError(Exception):
    pass


def read_rows(path):
    """The [[spec]] rows of the locked limits, in their order."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: no [[spec]] rows ({error})") from None
    return rows


def read_values(path):
    """{row: [(where, value, netlist)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; run signoff first")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value and netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {line['row']} has the value {line['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {line['row']} is not finite")
            if line["netlist"] not in VIEWS:
                raise DatasheetError(f"{path}: {line['row']} has the netlist {line['netlist']!r}")
            found.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return found


def view(row, netlist):
    """Schematic, extracted or model, for one figure of a row."""
    bench = row.get("figure", "").split(".")[0]
    if bench == MODEL_BENCH:
        return f"model against {VIEWS[netlist]}"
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


def corner_text(row, figures, corner, mixed=False):
    chosen = [figure for figure in figures if figure[0].split()[0] == corner]
    values = [value for _, value, _ in chosen]
    if not values:
        return ""
    if len(values) == 1:
        text = f"{values[0]:.4g}"
    else:
        kind = "samples" if any("sample" in where for where, _, _ in chosen) else "values"
        text = f"{min(values):.4g} to {max(values):.4g} ({len(values)} {kind})"
    if mixed:
        text += " (" + ", ".join(views_of(row, chosen)) + ")"
    return text


def table(rows, values):
    lines = ["| Row | Limit | Unit | View | typ | slow_cold | fast_hot | Worst | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        figures = values.get(row["name"], [])
        views = views_of(row, figures)
        mixed = len(views) > 1
        cells = [corner_text(row, figures, corner, mixed) for corner in CORNERS]
        if figures:
            where, value, netlist = worst(row, figures)
            met = all(margin(row, number) >= 0 for _, number, _ in figures)
            status = "printed" if row.get("stretch") else "met" if met else "missed"
            worst_text = f"{value:.4g} at {where}" + (f" ({view(row, netlist)})" if mixed else "")
        else:
            status, worst_text = "not measured", ""
        if row.get("stretch") and figures:
            status += " (stretch)"
        view_text = "mixed" if mixed else "".join(views)
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {view_text} | "
                     + " | ".join(cells) + f" | {worst_text} | {status} |")
    return "\n".join(lines) + "\n"


def phrase(name):
    if name == MACRO_VIEW:
        return "the schematic wake path with the extracted core"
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


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet.py VALUES_CSV RUN_NAME", file=sys.stderr)
        return 2
    print(f"datasheet: reading {argv[1]}")
    try:
        rows = read_rows(ROOT / "signoff" / "skov_harvest.limits.toml")
        values = read_values(argv[1])
        text = table(rows, values)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output = ROOT / "doc" / "datasheet_table.md"
    output.write_text("<!-- Generated by scripts/datasheet.py from " + argv[2] + "; do not edit. -->\n\n"
                      + provenance(rows, values) + "\n\n" + text)
    print(f"datasheet: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
