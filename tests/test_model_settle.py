"""Held-current measurement of the model bench on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402

PERIOD = 1 / bench.CARRIER
QUIET = 0.05e-9
RESISTANCE = bench.QUIET / QUIET


def carrier_waveform(mean, amplitude, cycles, points=160, offset=0.37):
    """A mean under a displacement current at the carrier, on a time grid
    that does not meet the cycle boundaries."""
    time = PERIOD / points * (np.arange(cycles * points + 2) + offset)
    time[0] = 0.0
    return time, mean + amplitude * np.cos(2 * np.pi * bench.CARRIER * time)


def test_window_means_recover_a_small_mean_under_a_large_carrier():
    print("window means of 1 uA under 9 mA at the carrier")
    time, current = carrier_waveform(1e-6, 9e-3, 60)
    means = bench.window_means(time, current, PERIOD * np.arange(0, 61, 20))
    assert means == pytest.approx([1e-6] * 3, rel=2e-3)


def test_window_means_follow_a_step_and_each_column():
    print("window means of a step, two columns")
    time = np.linspace(0, 4e-9, 4001)
    first = np.where(time < 2e-9, 1.0, 3.0)
    values = np.column_stack([first, -2 * first])
    means = bench.window_means(time, values, [0, 2e-9, 4e-9])
    assert means[:, 0] == pytest.approx([1.0, 3.0], abs=2e-3)
    assert means[:, 1] == pytest.approx([-2.0, -6.0], abs=4e-3)


def test_window_means_fail_on_garbled_waveforms():
    print("window means of garbled waveforms")
    time, current = carrier_waveform(1e-6, 9e-3, 10)
    edges = PERIOD * np.array([0, 5, 10])
    backwards = time.copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    broken = current.copy()
    broken[30] = np.nan
    for args in ((backwards, current, edges), (time, broken, edges), (time, current, edges * 2),
                 (time, current[:-1], edges), (time, current, edges[::-1])):
        with pytest.raises(bench.BenchError):
            bench.window_means(*args)


def test_remaining_change_of_a_rising_geometric_settle():
    print("remaining change of a settle rising by a ratio of 0.8")
    windows = 1e-6 - 50e-9 * 0.8 ** np.arange(8)
    assert bench.remaining_change(windows, QUIET) == pytest.approx(1e-6 - windows[-1], rel=1e-6)


def test_remaining_change_of_a_falling_settle_is_negative():
    print("remaining change of a settle falling by a ratio of 0.5")
    windows = 2e-6 + 40e-9 * 0.5 ** np.arange(6)
    assert bench.remaining_change(windows, QUIET) == pytest.approx(2e-6 - windows[-1], rel=1e-6)
    assert bench.remaining_change(windows, QUIET) < 0


def test_a_settled_mean_has_nothing_to_come():
    print("remaining change of windows inside the quiet band")
    windows = 1e-6 + np.array([0.0, 0.03e-9, 0.01e-9, 0.04e-9])
    assert bench.remaining_change(windows, QUIET) == 0.0


def test_a_mean_that_does_not_settle_fails():
    print("windows that grow, swing or are garbled")
    for windows in ([1e-6, 1.001e-6, 1.003e-6],
                    [1e-6, 1.002e-6, 1.0005e-6],
                    [1e-6, 1.001e-6],
                    [1e-6, np.nan, 1.001e-6, 1.0015e-6]):
        with pytest.raises(bench.BenchError):
            bench.remaining_change(windows, QUIET)


def test_held_deck_runs_past_its_last_cycle_at_its_carrier():
    print("held deck at a hundredth of the carrier")
    deck = bench.held_deck("h.spice", Path(__file__).parent / "cases" / "model" / "core.spice", 0.3, 1.0,
                           [0.1] * len(bench.LADDER), "run", carrier=bench.SETTLE_CARRIER, points=40, cycles=100)
    assert "sin(0 0.3 9.15e+06)" in deck
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    step, stop = float(tran.split()[1]), float(tran.split()[2])
    assert step == pytest.approx(1 / bench.SETTLE_CARRIER / 40)
    assert 100 / bench.SETTLE_CARRIER < stop <= 100 / bench.SETTLE_CARRIER + 1.01 * step
    assert "wrdata run.txt i(vheld) v(p1)" in deck


def test_the_ladder_is_extrapolated_linearly_in_the_period():
    print("ladder extrapolated from a hundredth and a tenth of the carrier")
    # a node at 0.5 V plus 2 mV per ns of period, one at -0.1 V minus 1 mV per ns
    def ladder(carrier):
        period_ns = 1e9 / carrier
        return [0.5 + 2e-3 * period_ns, -0.1 - 1e-3 * period_ns]

    got = bench.extrapolated_ladder(ladder(bench.SETTLE_CARRIER), ladder(bench.LEG_CARRIER),
                                    bench.SETTLE_CARRIER, bench.LEG_CARRIER)
    assert got == pytest.approx(ladder(bench.CARRIER), abs=1e-12)


def test_a_garbled_ladder_or_carrier_order_fails():
    print("extrapolation from garbled ladders or swapped carriers")
    good = [0.1, 0.2]
    for low, high, low_carrier, high_carrier in ((good, [0.1], 9.15e6, 91.5e6), (good, [0.1, np.nan], 9.15e6, 91.5e6),
                                                  (good, good, 91.5e6, 9.15e6)):
        with pytest.raises(bench.BenchError):
            bench.extrapolated_ladder(low, high, low_carrier, high_carrier)


def test_the_settled_state_continues_the_ladder_by_the_current_ratio():
    print("ladder settling by a ratio of 0.6 toward 0.4 and -0.2 V")
    ratio, steps = 0.6, np.arange(3)
    limit = np.array([0.4, -0.2])
    states = limit + np.outer(ratio ** steps, [-0.01, 0.004])
    windows = 1e-6 - 5e-9 * ratio ** np.arange(6)
    assert bench.settled_state(states, windows, QUIET) == pytest.approx(tuple(limit), abs=1e-12)


def test_a_settled_or_garbled_state_is_kept_or_fails():
    print("ladder states of a settled run, and garbled ones")
    states = np.array([[0.1, 0.2], [0.11, 0.21], [0.12, 0.22]])
    assert bench.settled_state(states, np.full(4, 1e-6), QUIET) == (0.12, 0.22)
    broken = states.copy()
    broken[1, 0] = np.nan
    for bad in (broken, states[:2]):
        with pytest.raises(bench.BenchError):
            bench.settled_state(bad, 1e-6 - 5e-9 * 0.6 ** np.arange(4), QUIET)


def test_held_current_chains_settle_leg_and_pass(monkeypatch):
    print("settle, leg and pass, each from the ladder before it")
    calls = []
    size = len(bench.LADDER)
    settled = np.full(4, 1.1e-6)
    # the leg's current and ladder fall by halves; its ladder toward 0.2 V
    leg_windows = 1.2e-6 + 8e-9 * 0.5 ** np.arange(4)
    runs = {bench.SETTLE_CARRIER: {"windows": settled, "states": np.full((3, size), 0.30), "mean": (0.25,) * size},
            bench.LEG_CARRIER: {"windows": leg_windows, "states": 0.2 + np.outer([0.04, 0.02, 0.01], np.ones(size)),
                                "mean": (0.21,) * size},
            bench.CARRIER: {"windows": 1.1e-6 - 8e-9 * 0.5 ** np.arange(4), "states": np.zeros((3, size)),
                            "mean": (0.0,) * size}}

    def fake_run(folder, name, header, netlist, peak, level, ladder_start, carrier, **timing):
        calls.append((name, carrier, tuple(ladder_start)))
        return runs[carrier]

    monkeypatch.setattr(bench, "held_run", fake_run)
    start = (0.01,) * size
    result = bench.held_current("folder", "core_300", "h", "n", 0.3, 1.0, start, RESISTANCE)
    assert [call[:2] for call in calls] == [("core_300_settle1", bench.SETTLE_CARRIER),
                                            ("core_300_leg", bench.LEG_CARRIER), ("core_300", bench.CARRIER)]
    assert calls[0][2] == start
    assert calls[1][2] == runs[bench.SETTLE_CARRIER]["mean"]
    # the leg settles at 0.2 V, the settle at 0.3 V: 0.19 V at the carrier
    assert calls[2][2] == pytest.approx((0.19,) * size)
    assert result["current"] == pytest.approx(1.1e-6 - 1e-9)
    assert set(result["windows"]) == {"settle", "leg", "pass"} and result["final"] == "pass"


def test_a_pass_far_from_settled_goes_on_and_is_checked(monkeypatch):
    print("pass still rising by 10 nA a window, extension settling by 0.8, check pass")
    size = len(bench.LADDER)
    settled = {"windows": np.full(4, 1e-6), "states": np.full((3, size), 0.3), "mean": (0.3,) * size}
    # the extension's current and ladder approach 1.05 uA and 0.5 V by 0.8 a window
    extension_windows = 1.05e-6 - 40e-9 * 0.8 ** np.arange(8)
    extension_states = 0.5 - np.outer(0.05 * 0.8 ** np.arange(5, 8), np.ones(size))
    runs = {"settle1": settled, "leg": dict(settled, windows=np.full(6, 1e-6)),
            "pass": {"windows": 0.9e-6 + 10e-9 * np.arange(4), "states": np.full((3, size), 0.45),
                     "mean": (0.45,) * size},
            "extension": {"windows": extension_windows, "states": extension_states, "mean": (0.49,) * size},
            "check": {"windows": np.full(4, 1.05e-6), "states": np.full((3, size), 0.5), "mean": (0.5,) * size}}
    calls = []

    def fake_run(folder, name, header, netlist, peak, level, ladder_start, carrier, **timing):
        part = "pass" if name == "core_300" else name.removeprefix("core_300_")
        calls.append((part, tuple(ladder_start)))
        return runs[part]

    monkeypatch.setattr(bench, "held_run", fake_run)
    result = bench.held_current("folder", "core_300", "h", "n", 0.3, 1.0, (0.0,) * size, RESISTANCE)
    assert [call[0] for call in calls] == ["settle1", "leg", "pass", "extension", "check"]
    assert calls[3][1] == (0.45,) * size
    assert calls[4][1] == pytest.approx((0.5,) * size)
    assert result["final"] == "check" and result["current"] == pytest.approx(1.05e-6)


def test_a_slow_settle_runs_chunk_after_chunk_from_each_end(monkeypatch):
    print("settle still moving after two chunks, quiet in the third")
    size = len(bench.LADDER)
    moving = {"windows": 1e-6 - 20e-9 * 0.5 ** np.arange(4), "mean": (0.2,) * size}
    quiet = {"windows": np.full(4, 1e-6), "states": np.full((3, size), 0.3), "mean": (0.3,) * size}
    runs = {"settle1": dict(moving, states=np.full((3, size), 0.1)),
            "settle2": dict(moving, states=np.full((3, size), 0.2)), "settle3": quiet,
            "leg": dict(quiet, windows=np.full(6, 1e-6)), "pass": quiet}
    calls = []

    def fake_run(folder, name, header, netlist, peak, level, ladder_start, carrier, **timing):
        part = "pass" if name == "core_300" else name.removeprefix("core_300_")
        calls.append((part, ladder_start[0]))
        return runs[part]

    monkeypatch.setattr(bench, "held_run", fake_run)
    result = bench.held_current("folder", "core_300", "h", "n", 0.3, 1.0, (0.0,) * size, RESISTANCE)
    assert calls[:4] == [("settle1", 0.0), ("settle2", 0.1), ("settle3", 0.2), ("leg", 0.3)]
    assert result["windows"]["settle"] is quiet["windows"]


def test_a_steady_ratio_is_found_and_a_wandering_one_fails():
    print("steady ratio of windows settling by 0.7, and of windows that wander")
    assert bench.steady_ratio(2e-6 + 30e-9 * 0.7 ** np.arange(6)) == pytest.approx(0.7)
    assert bench.steady_ratio(2e-6 - 30e-9 * 0.7 ** np.arange(6)) == pytest.approx(0.7)
    for windows in ([1.0, 1.1, 1.15, 1.2], [1.0, 1.1, 1.15, 1.16], [1.0, 1.1, 1.05, 1.07], [1.0, 1.1, np.nan, 1.2],
                    [1.0, 1.1, 1.15]):
        with pytest.raises(bench.BenchError):
            bench.steady_ratio(np.array(windows) * 1e-6)


def fake_agreement(monkeypatch, upper_tail=0.0):
    """The model at 0.5 V into 1 uA at every peak; the core delivering 1.1 uA
    there and 1.2 uA 30 mV lower (300 kOhm)."""
    def fake_points(folder, parameters, peaks, temp, held=None, name="model"):
        current = 1e-6 if held is None or held == 0.5 else 1.1e-6
        return {peak: (0.5 if held is None else held, [0.0] * len(bench.LADDER), current) for peak in peaks}

    def fake_current(folder, name, header, netlist, peak, level, ladder_start, resistance):
        current = 1.2e-6 if name.endswith("_lower") else 1.1e-6
        settled = np.full(4, current)
        # halving steps toward current + upper_tail
        moving = current + upper_tail - upper_tail * 2.0 ** (3 - np.arange(4))
        return {"current": current, "final": "pass",
                "windows": {"settle": settled, "leg": settled, "pass": moving if current == 1.1e-6 else settled}}

    monkeypatch.setattr(bench, "model_points", fake_points)
    monkeypatch.setattr(bench, "held_current", fake_current)
    return {"HEADER": "h", "NETLIST": "n", "TEMP": "27"}


def test_agreement_turns_the_current_difference_into_output_voltage(monkeypatch):
    print("agreement of a core 30 mV above the model")
    env = fake_agreement(monkeypatch)
    rows, worst = bench.agreement("folder", env, {})
    assert rows[0]["resistance"] == pytest.approx(300e3)
    assert rows[0]["vout_core"] == pytest.approx(0.53)
    assert worst == pytest.approx(100 * 0.03 / 0.53)


def test_agreement_fails_on_a_current_still_moving(monkeypatch):
    print("agreement with 5 nA still to come, 1.5 mV at the output, and with -2 nA, 0.6 mV")
    env = fake_agreement(monkeypatch, upper_tail=5e-9)
    with pytest.raises(bench.BenchError, match="still"):
        bench.agreement("folder", env, {})
    env = fake_agreement(monkeypatch, upper_tail=-2e-9)
    rows, _ = bench.agreement("folder", env, {})
    assert rows[0]["upper"]["tails"]["pass"] == pytest.approx(-2e-9)
