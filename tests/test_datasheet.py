"""Datasheet table from sign-off figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
RELEASE = {"name": "release", "min": 0.88, "max": 1.12, "unit": "V"}
CURRENT = {"name": "quiescent", "max": 250, "unit": "nA"}


def test_margin_has_the_right_sign_on_each_side():
    assert datasheet.margin(RELEASE, 1.0) == pytest.approx(0.12)
    assert datasheet.margin(RELEASE, 0.80) == pytest.approx(-0.08)
    assert datasheet.margin(RELEASE, 1.20) == pytest.approx(-0.08)
    assert datasheet.margin(CURRENT, 125) == pytest.approx(125)
    assert datasheet.margin(CURRENT, 500) == pytest.approx(-250)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_value_nearest_a_limit_in_either_order(order):
    pairs = [("typ", 1.0), ("slow_cold", 0.90), ("fast_hot", 1.05)][::order]
    assert datasheet.worst(RELEASE, pairs) == ("slow_cold", 0.90)
    pairs = [("typ", 100.0), ("fast_hot", 240.0)][::order]
    assert datasheet.worst(CURRENT, pairs) == ("fast_hot", 240.0)


def test_a_value_outside_a_limit_is_a_miss():
    text = datasheet.table([RELEASE], datasheet.read_values(CASES / "release_over.csv"))
    assert "| 1.15 at fast_hot | missed |" in text
    assert "| 1 | 0.95 | 1.15 |" in text


def test_samples_are_shown_as_a_range():
    values = {"release": [("slow_cold sample 1", 0.97), ("slow_cold sample 2", 1.01)]}
    assert "0.97 to 1.01 (2 samples)" in datasheet.table([RELEASE], values)


def test_several_values_of_one_run_are_not_called_samples():
    values = {"release": [("typ", 0.97), ("typ", 1.01)]}
    assert "0.97 to 1.01 (2 values)" in datasheet.table([RELEASE], values)


def test_a_row_without_values_is_not_measured():
    assert "| not measured |" in datasheet.table([CURRENT], {})


@pytest.mark.parametrize("case", ["garbled.csv", "missing_columns.csv", "absent.csv"])
def test_broken_input_fails(case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / case)
