#!/usr/bin/env python3
"""Kit rule margins of a drawn cell"""

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
LAYER_MAP = TECH / "sg13g2.lyp"
RULE_VALUES = TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"

# Rule prefixes of the deck and the metals that each covers
METALS = {"M1": ["Metal1"], "Mn": ["Metal2", "Metal3", "Metal4", "Metal5"],
          "TM1": ["TopMetal1"], "TM2": ["TopMetal2"]}
FRONT = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]

# The deck takes inductors out of TopMetal2 before it looks for wide lines (TM2.bR).
EXCLUDED = {"TopMetal2": "IND.drawing"}

# Look for neighbours out to this many times the rule's space.
SEARCH = 10

# The disc is an inscribed polygon, so a distance found is never below the true one.
DISC_POINTS = 256


class MarginError(Exception):
    pass


def report(message):
    print(f"rule_margins: {message}", flush=True)


# Kit data

def read_layer_map(path=LAYER_MAP):
    """{"Activ.drawing": (1, 0), ...} from the kit's KLayout layer properties."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise MarginError(f"cannot read the kit's layer map {path}: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    wanted = FRONT + [f"{metal}.drawing" for names in METALS.values() for metal in names] + list(EXCLUDED.values())
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise MarginError(f"the kit's layer map {path} lacks {', '.join(missing)}")
    return layers


def read_rules(path=RULE_VALUES):
    try:
        rules = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise MarginError(f"cannot read the kit's rule values {path}: {error}") from None
    if "LU_b" not in rules:
        raise MarginError(f"{path} has no LU_b")
    return rules


def wide_rules(rules, prefix):
    """The deck's wide-line rules for one prefix: a space, a width and a run each."""
    found = []
    for key, value in rules.items():
        if key.startswith(prefix + "_") and f"{key}_w" in rules and f"{key}_cr" in rules:
            found.append({"suffix": key[len(prefix) + 1:], "space": float(value),
                          "width": float(rules[f"{key}_w"]), "run": float(rules[f"{key}_cr"])})
    return sorted(found, key=lambda rule: rule["width"])


def rule_layer(prefix, metal):
    return f"M{metal[-1]}" if prefix == "Mn" else prefix


# Layout

def load_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MarginError(f"{path} cannot be read: {error}") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise MarginError(f"{path} has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise MarginError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def region(layout, cell, layers, name):
    """Merged shapes of one kit layer, through the hierarchy; empty where the layout lacks it."""
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
                       for k in range(DISC_POINTS)])


# LU.b

def farthest_from(targets, ties):
    """Largest distance in dbu from any point of targets to the ties, and where it lies."""
    # Grow convex pieces unmerged: about ten times faster than rings with holes.
    pieces = db.Region(ties.decompose_convex())
    pieces.merged_semantics = False

    box = (targets + ties).bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - pieces.minkowski_sum(disc(middle))).is_empty():
            high = middle
        else:
            low = middle
    left = targets - pieces.minkowski_sum(disc(low)) if low else targets
    return high, left.bbox().center()


def latch_up(layout, cell, layers, rules):
    activ = region(layout, cell, layers, "Activ.drawing")
    psd = region(layout, cell, layers, "pSD.drawing")
    substrate = region(layout, cell, layers, "NWell.drawing") + region(layout, cell, layers, "PWell.block")
    nplus = activ - psd - region(layout, cell, layers, "nSD.block") - substrate
    ties = (activ & psd) - substrate
    if nplus.is_empty():
        report("no N+ Activ lies outside an n-well, so LU.b has nothing to measure")
        return []
    if ties.is_empty():
        raise MarginError("N+ Activ lies outside an n-well, but the cell has no substrate tie "
                          "(p+ Activ outside any n-well), so LU.b cannot be measured")

    limit = float(rules["LU_b"])
    distance, where = farthest_from(nplus, ties)
    distance *= layout.dbu
    report(f"LU.b: N+ lies at most {distance:.3f} um from a substrate tie, near "
           f"({where.x * layout.dbu:.3f}, {where.y * layout.dbu:.3f}) um; limit {limit:g} um")
    return [("LU.b_distance_um", distance), ("LU.b_margin_um", limit - distance)]


# Spaces beside wide lines

def closest_beside(metal, wide_source, rule, dbu):
    """The closest neighbour of a wide line over a run that the rule covers: an edge pair or None."""
    half = round(rule["width"] / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return None, False
    wide_edges = wide.edges()
    run = round(rule["run"] / dbu)
    pairs = metal.space_check(round(SEARCH * rule["space"] / dbu), False, db.Region.Projection,
                              None, run + 1, None)
    best = None
    for pair in pairs.each():
        # Count only the stretch where the wide part itself faces the neighbour.
        beside = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
        if beside > run and (best is None or pair.distance() < best.distance()):
            best = pair
    return best, True


def wide_spaces(layout, cell, layers, rules):
    found = []
    for prefix, metals in METALS.items():
        chosen = wide_rules(rules, prefix)
        if not chosen:
            keys = ", ".join(key for key in rules if key.startswith(prefix + "_"))
            report(f"{metals[0]}: the kit's rule deck has no wide-line rule for {prefix} "
                   f"(its {prefix} values are {keys}), so nothing is measured")
            continue
        for metal in metals:
            shapes = region(layout, cell, layers, f"{metal}.drawing")
            if shapes.is_empty():
                report(f"{metal}: no shapes")
                continue
            source = shapes - region(layout, cell, layers, EXCLUDED[metal]) if metal in EXCLUDED else shapes
            for rule in chosen:
                name = f"{rule_layer(prefix, metal)}.{rule['suffix']}"
                terms = (f"{rule['space']:g} um beside lines wider than {rule['width']:g} um "
                         f"over runs above {rule['run']:g} um" + ", recommended" * rule["suffix"].endswith("R"))
                pair, any_wide = closest_beside(shapes, source, rule, layout.dbu)
                if not any_wide:
                    report(f"{name} ({terms}): no line is that wide")
                    continue
                if pair is None:
                    report(f"{name} ({terms}): no neighbour within {SEARCH * rule['space']:g} um")
                    continue
                space = pair.distance() * layout.dbu
                where = pair.bbox().center()
                report(f"{name} ({terms}): closest {space:.3f} um, near "
                       f"({where.x * layout.dbu:.3f}, {where.y * layout.dbu:.3f}) um")
                found += [(f"{name}_space_um", space), (f"{name}_margin_um", space - rule["space"])]
    return found


def measure(path, cell_name=None):
    """[(name, value)] of every margin measured on the cell."""
    layers = read_layer_map()
    rules = read_rules()
    layout, cell = load_cell(path, cell_name)
    report(f"measuring cell {cell.name} of {path}")

    measured = FRONT + [f"{metal}.drawing" for names in METALS.values() for metal in names]
    if all(region(layout, cell, layers, name).is_empty() for name in measured):
        raise MarginError(f"cell {cell.name} holds none of the layers measured ({', '.join(measured)})")

    return latch_up(layout, cell, layers, rules) + wide_spaces(layout, cell, layers, rules)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.gds, arguments.cell)
    except MarginError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
