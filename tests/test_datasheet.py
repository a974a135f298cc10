"""Datasheet table from sign-off figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
RELEASE = {"name": "release", "figure": "thr.v_rise", "min": 0.88, "max": 1.12, "unit": "V"}
CURRENT = {"name": "quiescent", "figure": "iq.i_na", "max": 250, "unit": "nA"}
EFFICIENCY = {"name": "qd_eta", "figure": "qd.eta_pct", "min": 90, "unit": "%"}
AGREEMENT = {"name": "model_agree", "figure": "model.err_pct", "max": 5, "unit": "%"}


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_margin_has_the_right_sign_on_each_side():
    print("margins inside and outside each limit")
    assert datasheet.margin(RELEASE, 1.0) == pytest.approx(0.12)
    assert datasheet.margin(RELEASE, 0.80) == pytest.approx(-0.08)
    assert datasheet.margin(RELEASE, 1.20) == pytest.approx(-0.08)
    assert datasheet.margin(CURRENT, 125) == pytest.approx(125)
    assert datasheet.margin(CURRENT, 500) == pytest.approx(-250)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_value_nearest_a_limit_in_either_order(order):
    print(f"worst value, order {order}")
    figures = [("typ", 1.0, "schematic"), ("slow_cold", 0.90, "layout"), ("fast_hot", 1.05, "schematic")][::order]
    assert datasheet.worst(RELEASE, figures) == ("slow_cold", 0.90, "layout")
    figures = [("typ", 100.0, "schematic"), ("fast_hot", 240.0, "schematic")][::order]
    assert datasheet.worst(CURRENT, figures) == ("fast_hot", 240.0, "schematic")


def test_a_value_outside_a_limit_is_a_miss():
    print("release over its upper limit at fast_hot")
    text = datasheet.table([RELEASE], datasheet.read_values(CASES / "release_over.csv"))
    assert "| 1.15 at fast_hot | missed |" in text
    assert "| schematic wake path, extracted core | 1 | 0.95 | 1.15 |" in text


def test_samples_are_shown_as_a_range():
    print("mismatch samples as a range")
    values = {"release": [("slow_cold sample 1", 0.97, "schematic"), ("slow_cold sample 2", 1.01, "schematic")]}
    assert "0.97 to 1.01 (2 samples)" in datasheet.table([RELEASE], values)


def test_several_values_of_one_run_are_not_called_samples():
    print("two values of one run")
    values = {"release": [("typ", 0.97, "schematic"), ("typ", 1.01, "schematic")]}
    assert "0.97 to 1.01 (2 values)" in datasheet.table([RELEASE], values)


def test_a_row_without_values_is_not_measured():
    print("row with no figure")
    assert "| not measured |" in datasheet.table([CURRENT], {})


# Views

@pytest.mark.parametrize("netlist, expected", [("schematic", "schematic"), ("layout", "extracted"),
                                               ("configured", "extracted")])
def test_each_netlist_names_its_view(netlist, expected):
    print(f"netlist column {netlist}")
    assert datasheet.view(EFFICIENCY, netlist) == expected


def test_a_bench_of_the_whole_macro_names_the_extracted_core():
    print("thr holds the macro, qd the diode alone")
    assert datasheet.view(RELEASE, "schematic") == "schematic wake path, extracted core"
    assert datasheet.view(EFFICIENCY, "schematic") == "schematic"
    assert datasheet.view(RELEASE, "configured") == "extracted"


def test_a_row_of_one_view_shows_it_once():
    print("row whose figures are all extracted")
    values = {"release": [("typ", 1.0, "layout"), ("slow_cold", 0.95, "layout")]}
    line = row_line(datasheet.table([RELEASE], values), "release")
    assert "| extracted | 1 | 0.95 |" in line
    assert "schematic" not in line


def test_mixed_views_are_shown_in_each_cell():
    print("row with extracted and schematic figures")
    values = datasheet.read_values(CASES / "mixed_views.csv")
    text = datasheet.table([RELEASE, CURRENT], values)
    release = row_line(text, "release")
    assert "| mixed | 1 (extracted) | 0.95 (schematic wake path, extracted core) | 1.05 (extracted) |" in release
    assert "| 0.95 at slow_cold (schematic wake path, extracted core) | met |" in release
    assert "| schematic wake path, extracted core | 153.6 |" in row_line(text, "quiescent")


def test_model_rows_name_the_model_and_its_netlist():
    print("model agreement row against the extracted core")
    values = datasheet.read_values(CASES / "model.csv")
    line = row_line(datasheet.table([AGREEMENT], values), "model_agree")
    assert "| model against extracted | 2.5 | 4 | 3 | 4 at slow_cold | met |" in line
    assert datasheet.view(AGREEMENT, "schematic") == "model against schematic"


def test_sentence_counts_the_rows_of_each_view():
    print("provenance sentence")
    values = datasheet.read_values(CASES / "mixed_views.csv")
    sentence = datasheet.provenance([RELEASE, CURRENT, AGREEMENT], values)
    assert sentence == ("Figures are from the extracted layout (1 row) and the schematic wake path"
                        " with the extracted core (2 rows).")
    only = {"qd_eta": [("typ", 96.0, "schematic")]}
    assert datasheet.provenance([EFFICIENCY], only) == "Figures are from the schematic (1 row)."
    assert datasheet.provenance([CURRENT], {}) == "No row has a figure yet."


# Broken input

@pytest.mark.parametrize("case", ["garbled.csv", "missing_columns.csv", "absent.csv", "nan.csv",
                                  "unknown_netlist.csv"])
def test_broken_input_fails(case):
    print(f"broken input {case}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / case)
