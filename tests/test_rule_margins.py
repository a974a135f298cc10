"""Rule margins on small layouts with known answers."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rule_margins  # noqa: E402

SCRIPT = ROOT / "scripts" / "rule_margins.py"

# Kit layer numbers, written out here rather than read through the script
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2, INDUCTOR = (8, 0), (10, 0), (134, 0), (27, 0)


def draw(folder, shapes, name="core"):
    """GDS with one cell holding boxes in um: {layer: [(x1, y1, x2, y2), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    """p+ Activ: the Activ box and its pSD cover."""
    return {ACTIV: [(x1, y1, x2, y2)], PSD: [(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]}


def merged(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def figures(path, cell=None):
    return dict(rule_margins.measure(path, cell))


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# Kit data

def test_layer_map_gives_the_kit_numbers():
    print("layer numbers from the kit's layer map")
    layers = rule_margins.read_layer_map()
    assert layers["Activ.drawing"] == ACTIV
    assert layers["pSD.drawing"] == PSD
    assert layers["NWell.drawing"] == NWELL
    assert layers["Metal1.drawing"] == METAL1
    assert layers["Metal2.drawing"] == METAL2
    assert layers["TopMetal2.drawing"] == TOPMETAL2


def test_wide_rules_come_from_the_deck():
    print("wide-line rules from the kit's rule values")
    rules = rule_margins.read_rules()
    assert float(rules["LU_b"]) == 20.0
    assert rule_margins.wide_rules(rules, "M1") == [
        {"suffix": "e", "space": 0.22, "width": 0.3, "run": 1.0},
        {"suffix": "f", "space": 0.6, "width": 10.0, "run": 10.0}]
    assert rule_margins.wide_rules(rules, "Mn") == [
        {"suffix": "e", "space": 0.24, "width": 0.39, "run": 1.0},
        {"suffix": "f", "space": 0.6, "width": 10.0, "run": 10.0}]
    assert rule_margins.wide_rules(rules, "TM2") == [{"suffix": "bR", "space": 5.0, "width": 5.0, "run": 50.0}]
    assert rule_margins.wide_rules(rules, "TM1") == []


# LU.b

@pytest.mark.parametrize("far, margin", [(25, -5), (12, 8)])
def test_tie_distance_and_margin(tmp_path, far, margin):
    print(f"N+ reaching {far} um from the tie")
    path = draw(tmp_path, merged(tie(-2, 0, 0, 2), {ACTIV: [(far - 4, 0, far, 2)]}))
    found = figures(path)
    assert found["LU.b_distance_um"] == pytest.approx(far, abs=0.002)
    assert found["LU.b_margin_um"] == pytest.approx(margin, abs=0.002)


def test_tie_distance_is_euclidean(tmp_path):
    print("N+ corner 15 um across and 20 um up from the tie's corner")
    path = draw(tmp_path, merged(tie(-2, -2, 0, 0), {ACTIV: [(14, 19, 15, 20)]}))
    assert figures(path)["LU.b_distance_um"] == pytest.approx(25, abs=0.003)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_of_two_areas_in_either_order(tmp_path, order):
    print(f"N+ areas 12 and 25 um from the tie, order {order}")
    areas = [(9, 0, 13, 2), (-26, 0, -22, 2)][::order]
    path = draw(tmp_path, merged(tie(-1, 0, 1, 2), {ACTIV: areas}))
    found = figures(path)
    assert found["LU.b_distance_um"] == pytest.approx(25, abs=0.002)
    assert found["LU.b_margin_um"] == pytest.approx(-5, abs=0.002)


def test_n_plus_in_a_well_is_ignored(tmp_path):
    print("N+ 40 um away inside an n-well, p+ in the well beside the outer N+")
    path = draw(tmp_path, merged(
        tie(-2, 0, 0, 2),
        {ACTIV: [(8, 0, 12, 2), (36, 0, 40, 2)], NWELL: [(30, -5, 50, 10)]},
        {ACTIV: [(13, 0, 14, 2)], PSD: [(12.8, -0.2, 14.2, 2.2)], NWELL: [(12.5, -1, 15, 3)]}))
    found = figures(path)
    assert found["LU.b_distance_um"] == pytest.approx(12, abs=0.002)
    assert found["LU.b_margin_um"] == pytest.approx(8, abs=0.002)


def test_no_n_plus_outside_a_well_prints_no_latch_up_figure(tmp_path):
    print("N+ only inside an n-well")
    path = draw(tmp_path, {ACTIV: [(0, 0, 2, 2)], NWELL: [(-1, -1, 3, 3)]})
    assert not any(name.startswith("LU.b") for name in figures(path))


def test_n_plus_without_any_tie_fails(tmp_path):
    print("N+ outside a well and no pSD at all")
    path = draw(tmp_path, {ACTIV: [(0, 0, 2, 2)], METAL1: [(0, 0, 2, 2)]})
    with pytest.raises(rule_margins.MarginError, match="no substrate tie"):
        figures(path)


# Spaces beside wide lines

def test_wide_metal2_line_over_a_long_run(tmp_path):
    print("1 um Metal2 line, neighbour 0.30 um away over 5 um")
    path = draw(tmp_path, {METAL2: [(0, 0, 1, 5), (1.3, 0, 1.5, 5)]})
    found = figures(path)
    assert found["M2.e_space_um"] == pytest.approx(0.30, abs=1e-6)
    assert found["M2.e_margin_um"] == pytest.approx(0.06, abs=1e-6)
    assert "M2.f_space_um" not in found


def test_short_run_has_no_wide_line_rule(tmp_path):
    print("same line, neighbour overlapping it by 0.5 um")
    path = draw(tmp_path, {METAL2: [(0, 0, 1, 5), (1.3, 4.5, 1.5, 9.5)]})
    assert not any(name.startswith("M2.") for name in figures(path))


def test_line_wide_over_a_short_stretch_has_no_rule(tmp_path):
    print("narrow Metal2 line widened to 1 um over 0.5 um, neighbour 0.30 um away over 5 um")
    path = draw(tmp_path, {METAL2: [(0, 0, 0.2, 5), (-0.8, 2, 0.2, 2.5), (0.5, 0, 0.7, 5)]})
    assert not any(name.startswith("M2.") for name in figures(path))


def test_narrow_line_has_no_wide_line_rule(tmp_path):
    print("0.3 um Metal2 line, neighbour 0.30 um away over 5 um")
    path = draw(tmp_path, {METAL2: [(0, 0, 0.3, 5), (0.6, 0, 0.8, 5)]})
    assert not any(name.startswith("M2.") for name in figures(path))


def test_metal1_takes_its_own_rule(tmp_path):
    print("0.5 um Metal1 line, neighbour 0.25 um away over 3 um")
    path = draw(tmp_path, {METAL1: [(0, 0, 0.5, 3), (0.75, 0, 0.95, 3)]})
    found = figures(path)
    assert found["M1.e_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert found["M1.e_margin_um"] == pytest.approx(0.03, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_closest_of_two_neighbours_in_either_order(tmp_path, order):
    print(f"neighbours 0.35 and 0.28 um from a wide line, order {order}")
    boxes = [(-0.55, 0, -0.35, 5), (0, 0, 1, 5), (1.28, 0, 1.48, 5)][::order]
    found = figures(draw(tmp_path, {METAL2: boxes}))
    assert found["M2.e_space_um"] == pytest.approx(0.28, abs=1e-6)
    assert found["M2.e_margin_um"] == pytest.approx(0.04, abs=1e-6)


def test_notch_in_a_wide_plate_counts(tmp_path):
    print("U-shaped Metal2 plate with a 0.30 um slot 4 um deep")
    path = draw(tmp_path, {METAL2: [(0, 0, 1, 5), (0, 0, 2.3, 1), (1.3, 0, 2.3, 5)]})
    assert figures(path)["M2.e_space_um"] == pytest.approx(0.30, abs=1e-6)


def test_very_wide_plate_takes_the_larger_space(tmp_path):
    print("12 um Metal3 plate, neighbour 0.5 um away over 12 um")
    path = draw(tmp_path, {(30, 0): [(0, 0, 12, 12), (12.5, 0, 13, 12)]})
    found = figures(path)
    assert found["M3.f_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert found["M3.f_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    assert found["M3.e_margin_um"] == pytest.approx(0.26, abs=1e-6)


@pytest.mark.parametrize("length, expected", [(60, -1.0), (40, None)])
def test_topmetal2_wide_line(tmp_path, length, expected):
    print(f"6 um TopMetal2 line, neighbour 4 um away over {length} um")
    path = draw(tmp_path, {TOPMETAL2: [(0, 0, 6, length), (10, 0, 12, length)]})
    assert figures(path).get("TM2.bR_margin_um") == (pytest.approx(expected, abs=1e-6) if expected else None)


def test_inductor_on_topmetal2_is_left_out(tmp_path):
    print("6 um TopMetal2 line under the inductor marker, neighbour 4 um away over 60 um")
    path = draw(tmp_path, {TOPMETAL2: [(0, 0, 6, 60), (10, 0, 12, 60)], INDUCTOR: [(-1, -1, 7, 61)]})
    assert "TM2.bR_margin_um" not in figures(path)


# Command line

def test_script_prints_name_and_number_lines(tmp_path):
    print("whole script on a layout with a tie, N+ and a wide Metal2 line")
    path = draw(tmp_path, merged(tie(-2, 0, 0, 2), {ACTIV: [(8, 0, 12, 2)], METAL2: [(0, 0, 1, 5), (1.3, 0, 1.5, 5)]}))
    done = run_script(path, "--cell", "core")
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if " = " in line]
    assert lines == ["LU.b_distance_um = 12.0000", "LU.b_margin_um = 8.0000",
                     "M2.e_space_um = 0.3000", "M2.e_margin_um = 0.0600"]


def test_missing_file_fails(tmp_path):
    print("missing GDS")
    done = run_script(tmp_path / "absent.gds")
    assert done.returncode == 1 and "does not exist" in done.stderr


def test_garbled_file_fails(tmp_path):
    print("GDS cut in half, and a text file")
    good = draw(tmp_path, merged(tie(-2, 0, 0, 2), {ACTIV: [(8, 0, 12, 2)]}))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:len(good.read_bytes()) // 2])
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    for path in (cut, text):
        done = run_script(path)
        assert done.returncode == 1 and "cannot be read" in done.stderr


def test_missing_cell_fails(tmp_path):
    print("cell name that the GDS lacks")
    done = run_script(draw(tmp_path, {METAL2: [(0, 0, 1, 5)]}), "--cell", "rect_core")
    assert done.returncode == 1 and "no cell rect_core" in done.stderr


def test_missing_tie_layer_fails(tmp_path):
    print("N+ outside a well with no pSD layer in the GDS")
    done = run_script(draw(tmp_path, {ACTIV: [(0, 0, 2, 2)]}))
    assert done.returncode == 1 and "no substrate tie" in done.stderr


def test_layout_without_measured_layers_fails(tmp_path):
    print("GDS with only a layer that the script does not measure")
    done = run_script(draw(tmp_path, {(63, 0): [(0, 0, 2, 2)]}))
    assert done.returncode == 1 and "none of the layers" in done.stderr
