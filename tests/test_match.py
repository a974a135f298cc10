"""L-match script tests"""

import cmath
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import match  # noqa: E402

CASES = ROOT / "tests" / "cases" / "match"
F = 915e6
OMEGA = 2 * math.pi * F


def network_input(network, load):
    """Impedance seen by the source, worked out here independently of the script."""
    series = network["r"] + 1j * OMEGA * network["l"]
    shunt = 1j * OMEGA * network["c"]
    if network["orientation"] == "shunt C at the source":
        return 1 / (shunt + 1 / (series + load))
    return series + 1 / (shunt + 1 / load)


# Fundamental and impedance

def test_fundamental_of_known_sine():
    print("fundamental of a sine with DC and a third harmonic")
    time = np.linspace(0, 5 / F, 5 * 400 + 1)
    wave = 0.1 + 0.35 * np.cos(OMEGA * time - 0.4) + 0.05 * np.cos(3 * OMEGA * time)
    phasor = match.fundamental(time, wave, F)
    assert abs(phasor) == pytest.approx(0.35, rel=1e-3)
    assert cmath.phase(phasor) == pytest.approx(-0.4, abs=1e-3)


def test_impedance_sign_and_size():
    print("impedance of a current that leads the voltage by 30 degrees")
    time = np.linspace(0, 4 / F, 4 * 300 + 1)
    voltage = np.cos(OMEGA * time)
    current = 0.5 * np.cos(OMEGA * time + math.radians(30))
    impedance = match.input_impedance(time, voltage, current, F)
    assert abs(impedance) == pytest.approx(2.0, rel=1e-3)
    assert math.degrees(cmath.phase(impedance)) == pytest.approx(-30, abs=0.05)


def test_impedance_from_case_file():
    print("impedance from a two-cycle wrdata table")
    table = match.read_table(CASES / "wave_two_cycles.txt", 4)
    impedance = match.input_impedance(table[:, 0], table[:, 1], table[:, 3], F)
    expected = 35 * cmath.exp(-1j * math.pi / 3)
    assert impedance.real == pytest.approx(expected.real, rel=1e-3)
    assert impedance.imag == pytest.approx(expected.imag, rel=1e-3)


# Known L-matches, lossless and with Q = 30

def test_lossless_match_of_parallel_rc():
    print("lossless match of 2 kohm || 1 pF")
    load = 1 / (1 / 2000 + 1j * OMEGA * 1e-12)
    network = match.design(load, q=1e12)
    assert network["orientation"] == "shunt C at the source"
    resistance, reactance = load.real, load.imag
    q_match = math.sqrt(50 / resistance - 1)
    assert OMEGA * network["l"] == pytest.approx(q_match * resistance - reactance, rel=1e-6)
    assert OMEGA * network["c"] == pytest.approx(q_match / 50, rel=1e-6)
    assert network["loss_db"] == pytest.approx(0, abs=1e-6)


def test_lossless_match_of_resistor_above_source():
    print("lossless match of 200 ohm")
    network = match.design(200 + 0j, q=1e12)
    assert network["orientation"] == "shunt C at the load"
    assert OMEGA * network["l"] == pytest.approx(50 * math.sqrt(3), rel=1e-6)
    assert OMEGA * network["c"] == pytest.approx(math.sqrt(3) / 200, rel=1e-6)


@pytest.mark.parametrize("load", [0.05 - 16.7j, 15 - 170j, 200 + 0j, 1000 - 300j])
def test_lossy_match_presents_fifty_ohm(load):
    print(f"Q = 30 match of {load} ohm")
    network = match.design(load, q=30)
    seen = network_input(network, load)
    assert seen.real == pytest.approx(50, rel=1e-6)
    assert seen.imag == pytest.approx(0, abs=1e-5)
    assert network["r"] == pytest.approx(OMEGA * network["l"] / 30, rel=1e-9)
    assert network["l"] > 0 and network["c"] > 0


def test_loss_of_small_load_resistance():
    print("loss with a 0.05 ohm load resistance and Q = 30")
    load = 0.05 - 16.7j
    network = match.design(load, q=30)
    assert network["orientation"] == "shunt C at the source"
    # The shunt C is lossless, so the series branch splits power between R and r
    expected = load.real / (load.real + network["r"])
    assert network["efficiency"] == pytest.approx(expected, rel=1e-6)
    assert network["loss_db"] == pytest.approx(-10 * math.log10(expected), rel=1e-6)
    assert network["loss_db"] > 10


def test_source_peak_gives_target_at_load():
    print("source peak that puts 350 mV on the load")
    load = 0.05 - 16.7j
    network = match.design(load, q=30)
    ratio = match.load_voltage_ratio(network, load, F)
    assert network["source_peak"] * ratio == pytest.approx(0.35, rel=1e-9)
    # Matched, the load takes (1 - loss) of the available power
    delivered = 0.5 * (0.35 / abs(load)) ** 2 * load.real
    available = network["source_peak"] ** 2 / (8 * 50)
    assert delivered / available == pytest.approx(network["efficiency"], rel=1e-6)


def test_match_of_200_ohm_with_loss():
    print("Q = 30 match of 200 ohm")
    # G = 5 mS needs a total shunt susceptance of exactly 9 mS at Q = 30
    network = match.design(200 + 0j, q=30)
    assert network["orientation"] == "shunt C at the load"
    assert OMEGA * network["c"] == pytest.approx(0.009, rel=1e-9)
    assert OMEGA * network["l"] == pytest.approx(0.009 / 1.06e-4, rel=1e-9)
    assert network["r"] == pytest.approx(0.009 / 1.06e-4 / 30, rel=1e-9)
    assert network["efficiency"] == pytest.approx(50 / 53, rel=1e-9)
    assert network["loss_db"] == pytest.approx(10 * math.log10(53 / 50), rel=1e-9)
    assert match.shunt_at_source(200 + 0j, F, q=30) is None


def test_both_roots_of_the_series_branch_fit():
    print("load 0.002 + 0.4j ohm, where both inductor roots match")
    load = 0.002 + 0.4j
    x = np.polynomial.Polynomial([0, 1])
    branch_r = load.real + x / 30
    branch_x = load.imag + x
    roots = sorted((branch_r ** 2 + branch_x ** 2 - 50 * branch_r).roots().real)
    assert roots[0] > 0 and roots[0] + load.imag > 0
    for root in roots:
        susceptance = (load.imag + root) / ((load.real + root / 30) ** 2 + (load.imag + root) ** 2)
        candidate = {"orientation": "shunt C at the source", "l": root / OMEGA, "c": susceptance / OMEGA,
                     "r": root / 30}
        seen = network_input(candidate, load)
        assert seen.real == pytest.approx(50, rel=1e-6) and seen.imag == pytest.approx(0, abs=1e-5)
    network = match.shunt_at_source(load, F, q=30)
    assert OMEGA * network["l"] == pytest.approx(roots[0], rel=1e-9)
    assert network["efficiency"] == pytest.approx(load.real / (load.real + roots[0] / 30), rel=1e-6)
    assert network["efficiency"] > 2 * load.real / (load.real + roots[1] / 30)


def test_smaller_inductor_in_both_orders():
    print("smaller of two inductor roots, given in both orders")
    small = {"orientation": "shunt C at the source", "l": 1e-11}
    large = {"orientation": "shunt C at the source", "l": 3e-11}
    assert match.smaller_inductor([small, large]) is small
    assert match.smaller_inductor([large, small]) is small
    assert match.smaller_inductor([]) is None


# Choice between orientations

def test_best_network_in_both_orders():
    print("best of two networks, given in both orders")
    weak = {"orientation": "shunt C at the load", "efficiency": 0.2}
    strong = {"orientation": "shunt C at the source", "efficiency": 0.6}
    assert match.best_network([weak, strong]) is strong
    assert match.best_network([strong, weak]) is strong
    assert match.best_network([None, weak]) is weak
    assert match.best_network([weak, None]) is weak


def test_no_network_fails():
    print("no valid network")
    with pytest.raises(ValueError):
        match.best_network([None, None])


# Output drift in the impedance run

WINDOW = 200 / F


@pytest.mark.parametrize("step, expected", [(0.5e-3, 0.5 / (WINDOW * 1e6)), (-0.5e-3, -0.5 / (WINDOW * 1e6))])
def test_drift_rate_has_its_size_and_sign(step, expected):
    print(f"drift from a {step * 1e3:+.1f} mV step over one window")
    figures = {"vout_early": 1.2, "vout": 1.2 + step}
    assert match.drift_rate(figures) == pytest.approx(expected, rel=1e-9)
    assert abs(expected) == pytest.approx(2.2875, rel=1e-4)


@pytest.mark.parametrize("rate", [1.1, -1.1, 5.0, math.nan])
def test_drift_above_the_limit_fails(rate):
    print(f"drift of {rate} mV/us")
    figures = {"vout_early": 1.2, "vout": 1.2 + rate * WINDOW * 1e3}
    with pytest.raises(ValueError, match="drifts"):
        match.check_drift(figures)


@pytest.mark.parametrize("rate", [0.9, -0.9, 0.0])
def test_drift_within_the_limit_passes(rate):
    print(f"drift of {rate} mV/us")
    figures = {"vout_early": 1.2, "vout": 1.2 + rate * WINDOW * 1e3}
    assert match.check_drift(figures) == pytest.approx(rate, abs=1e-9)


def fake_core(rate):
    figures = {"vout_early": 1.39, "vout": 1.39 + rate * WINDOW * 1e3, "iout": 1e-6}
    return lambda: (0.05 - 16.7j, figures)


def test_script_stops_on_a_drifting_pump(monkeypatch, tmp_path, capsys):
    print("script run with the pump output drifting by 2 mV/us")
    monkeypatch.setattr(match, "simulate_core", fake_core(2.0))
    output = tmp_path / "match.inc"
    assert match.main(["--output", str(output)]) == 1
    assert not output.exists()
    assert "drifts by +2.000 mV/us" in capsys.readouterr().err


def test_script_writes_the_match_of_a_settled_pump(monkeypatch, tmp_path):
    print("script run with the pump output settled")
    monkeypatch.setattr(match, "simulate_core", fake_core(0.2))
    output = tmp_path / "match.inc"
    assert match.main(["--output", str(output)]) == 0
    network = match.design(0.05 - 16.7j)
    assert f".param match_l={network['l']:.5g} " in output.read_text()


# Missing and garbled input

def test_missing_table_fails():
    print("missing wrdata table")
    with pytest.raises(FileNotFoundError):
        match.read_table(CASES / "no_such_file.txt", 4)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt"])
def test_garbled_table_fails(name):
    print(f"garbled wrdata table {name}")
    with pytest.raises(ValueError):
        match.read_table(CASES / name, 4)


def test_waveform_with_nan_fails():
    print("waveform holding nan")
    time = np.linspace(0, 2 / F, 101)
    wave = np.cos(OMEGA * time)
    wave[50] = np.nan
    with pytest.raises(ValueError):
        match.fundamental(time, wave, F)


def test_short_waveform_fails():
    print("waveform shorter than a cycle")
    time = np.linspace(0, 0.5 / F, 50)
    with pytest.raises(ValueError):
        match.fundamental(time, np.sin(OMEGA * time), F)


@pytest.mark.parametrize("load", [-1 - 10j, 0 - 10j, complex(math.nan, -10)])
def test_load_without_resistance_fails(load):
    print(f"load {load}")
    with pytest.raises(ValueError):
        match.design(load)


def test_missing_figure_fails():
    print("ngspice log without vout")
    with pytest.raises(ValueError):
        match.parse_figures("iout = 1e-6\n", ("vout", "iout"))


def test_missing_kit_fails(monkeypatch):
    print("PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        match.kit_models()
