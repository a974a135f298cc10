"""Finger merge of extracted netlists against netlists with known sums."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases" / "merge"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "merge_fingers.py"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in merge_fingers.MOS_MODELS:
            parameters = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:5])] = {key: merge_fingers.value(text) for key, text in parameters.items()
                                        if key != "pre_layout"}
    return found


def run_script(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def test_fingers_of_both_orientations_add_up_on_their_own_sides():
    text, before, after = merge_fingers.merge((CASES / "fingers.spice").read_text())
    print(text)
    assert (before, after) == (6, 2)
    merged = devices(text)
    first = merged[("a", "k", "k", "w")]
    assert first["w"] == pytest.approx(40e-6, rel=1e-9)
    assert first["ng"] == 4
    assert first["ad"] == pytest.approx(4e-12, rel=1e-9)
    assert first["as"] == pytest.approx(8e-12, rel=1e-9)
    assert first["pd"] == pytest.approx(40e-6, rel=1e-9)
    assert first["ps"] == pytest.approx(80e-6, rel=1e-9)
    assert first["l"] == pytest.approx(0.3e-6, rel=1e-9)
    second = merged[("a", "k", "k", "VSS")]
    assert second["w"] == pytest.approx(10e-6, rel=1e-9)
    assert second["ng"] == 2
    assert second["ad"] == pytest.approx(2e-12, rel=1e-9)
    assert second["as"] == pytest.approx(4e-12, rel=1e-9)


def test_order_of_the_fingers_does_not_change_the_sums():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    mos = [index for index, line in enumerate(lines) if line.startswith("X") and "cap_cmim" not in line]
    first, last = mos[0], mos[-1]
    swapped = lines[:first] + [lines[last]] + lines[first + 1:last] + [lines[first]] + lines[last + 1:]
    forward = devices(merge_fingers.merge("\n".join(lines))[0])
    backward = devices(merge_fingers.merge("\n".join(swapped))[0])
    assert forward == backward


def test_capacitors_and_other_lines_are_kept_in_place():
    source = (CASES / "fingers.spice").read_text()
    text, _, _ = merge_fingers.merge(source)
    kept = [line for line in text.splitlines() if "sg13_lv_pmos" not in line]
    assert kept == [line for line in merge_fingers.joined_lines(source) if "sg13_lv_pmos" not in line]
    assert text.splitlines()[1].startswith(".subckt core")
    assert text.splitlines()[-1] == ".ends core"


def test_script_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    result = run_script(CASES / "fingers.spice", target)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "6 MOS fingers" in result.stdout and "2 devices" in result.stdout
    assert len(devices(target.read_text())) == 2


@pytest.mark.parametrize("name", ["garbled.spice", "short_row.spice", "no_mos.spice", "missing.spice"])
def test_bad_netlists_fail(tmp_path, name):
    target = tmp_path / "merged.spice"
    result = run_script(CASES / name, target)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "merge_fingers:" in result.stderr
    assert not target.exists()


def test_values_carry_their_prefixes():
    assert merge_fingers.value("1.5u") == pytest.approx(1.5e-6)
    assert merge_fingers.value("2meg") == pytest.approx(2e6)
    assert merge_fingers.value("3m") == pytest.approx(3e-3)
    assert merge_fingers.value("-4e-3") == pytest.approx(-4e-3)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.value("u10")
