"""Rectifier model fit on synthetic sweeps."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import fit  # noqa: E402

VT = fit.thermal_voltage(27)
LAW = (-4.8, -0.36, 1.07)
JUNCTION = (2.5e-17, 2.1e-12)
CASES = Path(__file__).parent / "cases" / "model"


def sweep():
    return np.round(np.arange(-0.6, 0.401, 0.01), 4)


def test_channel_law_is_recovered():
    print("channel fit on a synthetic law")
    v = sweep()
    law, error = fit.fit_channel(v, fit.channel(v, *LAW, VT), VT)
    assert error < 1e-3
    for got, want in zip(law, LAW):
        assert got == pytest.approx(want, abs=2e-3)


def test_a_doubled_current_moves_only_the_scale():
    print("channel fit on twice the current")
    v = sweep()
    law, _ = fit.fit_channel(v, 2 * fit.channel(v, *LAW, VT), VT)
    assert law[0] - LAW[0] == pytest.approx(np.log(2), abs=2e-3)


def test_a_current_of_the_wrong_sign_fails():
    print("channel sweep with its sign swapped")
    v = sweep()
    with pytest.raises(fit.FitError):
        fit.fit_channel(v, -fit.channel(v, *LAW, VT), VT)


def test_a_garbled_channel_sweep_fails():
    print("channel sweep with a NaN")
    v = sweep()
    current = fit.channel(v, *LAW, VT)
    current[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_channel(v, current, VT)


def test_junction_is_recovered():
    print("junction fit on a synthetic diode")
    bias = np.array(bench.BIAS_GRID)
    got = fit.fit_junction(bias, fit.junction(bias, *JUNCTION, VT), VT)
    assert got == pytest.approx(JUNCTION, rel=1e-3)


def test_a_junction_of_the_wrong_sign_fails():
    print("junction current flowing backwards")
    bias = np.array(bench.BIAS_GRID)
    with pytest.raises(fit.FitError):
        fit.fit_junction(bias, -fit.junction(bias, *JUNCTION, VT), VT)


def test_a_well_that_no_junction_reaches_has_none():
    print("junction sweep of a well tied elsewhere")
    bias = np.array(bench.BIAS_GRID)
    assert fit.fit_junction(bias, np.zeros(len(bias)), VT) == (0.0, 0.0)


def synthetic_parameters(scale=1.0):
    parameters = {"js_diffusion": JUNCTION[0], "js_recombination": JUNCTION[1],
                  "lis_cathode": LAW[0] + np.log(scale), "c_cathode": LAW[1], "m_cathode": LAW[2]}
    for name, value in (("lis_well", LAW[0]), ("c_well", LAW[1]), ("m_well", LAW[2])):
        parameters.update({f"{name}0": value, f"{name}1": 0.0, f"{name}2": 0.0})
    return parameters


def test_eta_of_an_ideal_exponential_is_known():
    print("eta of the fitted laws against a hand calculation")
    parameters = synthetic_parameters()
    parameters.update(js_diffusion=0.0, js_recombination=0.0)
    forward = fit.channel(0.1, *LAW, VT)
    reverse = abs(fit.channel(-0.1, *LAW, VT))
    want = 100 * forward / (forward + reverse)
    assert bench.fitted_eta(parameters, VT) == pytest.approx(want, rel=1e-9)


def test_eta_falls_with_a_leaky_reverse():
    print("eta with ten times the junction current")
    low = synthetic_parameters()
    high = dict(low, js_recombination=10 * JUNCTION[1] * 1e3)
    assert bench.fitted_eta(high, VT) < bench.fitted_eta(low, VT) - 1


def test_a_missing_sweep_file_fails(tmp_path):
    print("sweep folder without its files")
    with pytest.raises(bench.BenchError):
        bench.fit_diode(tmp_path, VT)


def test_a_garbled_sweep_file_fails(tmp_path):
    print("sweep file with a line of text")
    (tmp_path / "sweep_cathode.txt").write_text((CASES / "garbled_sweep.txt").read_text())
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "sweep_cathode.txt", 2)


def test_printed_reads_the_last_value_and_fails_when_absent():
    print("printed figures")
    log = "x = 1.0\nswing3 = 0.88\nswing3 = 0.89\n"
    assert bench.printed(log, "swing3") == 0.89
    with pytest.raises(bench.BenchError):
        bench.printed(log, "swing4")


def test_the_probed_core_exposes_every_ladder_node():
    print("rect_core with its ladder as ports")
    text = bench.probed_core(CASES / "core.spice")
    assert text.startswith(".subckt rect_core_probed RF OUT VSS p1 n1 p2 n2 p3 n3 p4 n4 p5")
    with pytest.raises(bench.BenchError):
        bench.probed_core(CASES / "core_without_n4.spice")


def test_model_decks_run_at_the_corner_temperature():
    print("model decks carry the corner's temperature")
    parameters = synthetic_parameters()
    assert ".temp 70.0" in bench.model_deck(parameters, (0.35,), 70.0).splitlines()
    assert ".temp 0.0" in bench.cold_deck(parameters, 0.35, "* wake", 0.0).splitlines()
