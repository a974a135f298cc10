"""Waveform measurements against signals with known answers."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "measure.py"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def run_script(bench, folder):
    return subprocess.run([sys.executable, str(SCRIPT), bench], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


# crossings and events

def test_crossing_of_a_ramp_is_exact():
    time = np.linspace(0, 1e-3, 1001)
    rising = measure.crossings(time, 0.6 + 1000 * time, 1.0)
    falling = measure.crossings(time, 1.6 - 1000 * time, 1.0, rising=False)
    assert rising == pytest.approx([0.4e-3], rel=1e-9)
    assert falling == pytest.approx([0.6e-3], rel=1e-9)
    assert not len(measure.crossings(time, 1.6 - 1000 * time, 1.0))


def test_release_is_the_first_upward_crossing_of_out_through_hystb():
    time = np.linspace(0, 100e-6, 10001)
    out = np.where((time > 20e-6) & (time < 60e-6), 1.0, 0.0) + np.where(time > 80e-6, 1.0, 0.0)
    assert measure.first_release(time, out, 1.0 - out) == pytest.approx(20e-6, abs=0.02e-6)
    with pytest.raises(measure.NoEvent):
        measure.first_release(time, np.zeros_like(time), np.ones_like(time))


def test_switch_on_events_counts_each_connection_once():
    time = np.linspace(0, 1, 1000)
    store = np.full_like(time, 1.0)
    chatter = np.where(np.sin(2 * np.pi * 3 * time) > 0, 1.0, 0.0)
    assert measure.switch_on_events(time, chatter, store) == 3
    wobble = 0.9 + 0.05 * np.sin(2 * np.pi * 40 * time)
    wobble[:100] = 0.0
    assert measure.switch_on_events(time, wobble, store) == 1
    assert measure.switch_on_events(time, np.zeros_like(time), store) == 0


def test_gap_is_store_minus_load_ten_microseconds_later():
    time = np.linspace(0, 50e-6, 5001)
    store = np.full_like(time, 1.0)
    vload = np.clip((time - 5e-6) / 20e-6, 0, 0.98)
    assert measure.gap_after(time, store, vload, 5e-6) == pytest.approx(0.5, abs=1e-3)
    assert measure.gap_after(time, store, vload, 10e-6) == pytest.approx(0.25, abs=1e-3)
    with pytest.raises(measure.NoEvent):
        measure.gap_after(time, store, vload, 45e-6)


# reference start-up

def ramp_signals(settle_time):
    time = np.linspace(0, 150e-6, 1501)
    store = np.minimum(time / 100e-6, 1.0) * 0.85
    vref = np.where(time < settle_time, 0.2, 0.47)
    ready = np.where(time < settle_time, 0.0, store)
    return time, store, vref, ready


def test_settle_level_is_store_where_vref_and_ready_settle():
    time, store, vref, ready = ramp_signals(60e-6)
    assert measure.settle_level(time, store, vref, ready) == pytest.approx(0.51, abs=0.002)


def test_settle_level_takes_the_later_of_vref_and_ready():
    time, store, vref, ready = ramp_signals(40e-6)
    late_ready = np.where(time < 70e-6, 0.0, store)
    assert measure.settle_level(time, store, vref, late_ready) == pytest.approx(0.595, abs=0.002)
    late_vref = np.where(time < 70e-6, 0.3, 0.47)
    assert measure.settle_level(time, store, late_vref, ready) == pytest.approx(0.595, abs=0.002)


def test_settle_level_catches_a_late_glitch():
    time, store, vref, ready = ramp_signals(30e-6)
    vref = vref.copy()
    vref[(time > 90e-6) & (time < 91e-6)] = 0.40
    assert measure.settle_level(time, store, vref, ready) == pytest.approx(0.7735, abs=0.002)


def test_settle_level_fails_without_ready():
    time, store, vref, ready = ramp_signals(200e-6)
    with pytest.raises(measure.NoEvent):
        measure.settle_level(time, store, vref, ready)


# bench figures through the script

def test_ramp_figures_pick_the_highest_load_in_either_order(tmp_path):
    time, store, vref, ready = ramp_signals(50e-6)
    for peak_at in (10e-6, 140e-6):
        vload = np.where(np.abs(time - peak_at) < 1e-6, 0.07, 0.01)
        write_table(tmp_path / "ramp.dat", {"time": time, "v(store)": store, "v(xdut.vref)": vref,
                                            "v(xdut.ready)": ready, "v(vload)": vload,
                                            "v(xdut.out)": np.zeros_like(time)})
        done = run_script("ramp", tmp_path)
        assert done.returncode == 0, done.stderr
        assert "vload_max = 0.07\n" in done.stdout
        assert "v_ref_ok = 0.425" in done.stdout


def ramp_table(out):
    time, store, vref, ready = ramp_signals(50e-6)
    return {"time": time, "v(store)": store, "v(xdut.vref)": vref, "v(xdut.ready)": ready,
            "v(vload)": np.full_like(time, 1e-4), "v(xdut.out)": out}


def test_out_max_is_the_highest_out_in_either_order(tmp_path):
    time = ramp_signals(50e-6)[0]
    for early, late in ((0.513, 0.2), (0.2, 0.513)):
        out = np.where(np.abs(time - 30e-6) < 1e-6, early, 0.0) + np.where(np.abs(time - 120e-6) < 1e-6, late, 0.0)
        done = run_script("ramp", write_table(tmp_path / "ramp.dat", ramp_table(out)).parent)
        assert done.returncode == 0, done.stderr
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        assert float(figures["out_max"]) == pytest.approx(0.513, abs=1e-6)
        assert float(figures["vload_max"]) == pytest.approx(1e-4, rel=1e-6)


def test_out_max_follows_out_and_not_store(tmp_path):
    time, store = ramp_signals(50e-6)[:2]
    done = run_script("ramp", write_table(tmp_path / "ramp.dat", ramp_table(0.5 * store)).parent)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["out_max"]) == pytest.approx(0.425, abs=1e-6)


def test_ramp_without_out_fails(tmp_path):
    table = ramp_table(np.zeros(1501))
    del table["v(xdut.out)"]
    done = run_script("ramp", write_table(tmp_path / "ramp.dat", table).parent)
    assert done.returncode == 1
    assert "no vector v(xdut.out)" in done.stderr
    assert "out_max" not in done.stdout


def rf_wave(time, peak=0.348, period=0.2e-6, phase=0.4):
    """A stand-in for the carrier, slow enough for the tables' steps."""
    return peak * np.sin(2 * np.pi * time / period + phase)


def top_signals(out_start=0.0, release=2e-6, carrier=0.0):
    time = np.linspace(0, 20e-6, 2001)
    store = 0.995 + np.minimum(time, release) * 2.5e3 - np.where(time > release, 0.09, 0.0)
    out = np.where(time > release, store, out_start)
    vload = np.where(time > release, store - 0.03 * np.minimum((time - release) / 1e-6, 1.0), 0.0)
    return {"time": time, "v(store)": store, "v(xdut.out)": out, "v(xdut.hystb)": store - out, "v(vload)": vload,
            "v(rf)": rf_wave(time), "v(rf_level)": np.where(time >= carrier, 0.254, 0.0)}


def test_top_figures(tmp_path):
    done = run_script("top", write_table(tmp_path / "top.dat", top_signals()).parent)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert int(float(figures["releases"])) == 1
    assert float(figures["t_release_us"]) == pytest.approx(2.0, abs=0.02)
    assert float(figures["v_gap"]) == pytest.approx(0.03, abs=1e-4)


def test_top_fails_when_out_starts_high(tmp_path):
    done = run_script("top", write_table(tmp_path / "top.dat", top_signals(out_start=1.0)).parent)
    assert done.returncode == 1
    assert "not low at t = 0" in done.stderr


def test_top_fails_when_vload_starts_high(tmp_path):
    signals = top_signals()
    signals["v(vload)"] = np.where(signals["time"] < 0.5e-6, 0.9, signals["v(vload)"])
    done = run_script("top", write_table(tmp_path / "top.dat", signals).parent)
    assert done.returncode == 1
    assert "v(vload) not low at t = 0" in done.stderr
    assert "v(xdut.out)" not in done.stderr
    assert "releases" not in done.stdout


def test_top_without_release_prints_zero_events_and_no_gap(tmp_path):
    signals = top_signals()
    signals["v(xdut.out)"] = np.zeros_like(signals["time"])
    signals["v(xdut.hystb)"] = signals["v(store)"]
    signals["v(vload)"] = np.zeros_like(signals["time"])
    done = run_script("top", write_table(tmp_path / "top.dat", signals).parent)
    assert done.returncode == 0
    assert "releases = 0" in done.stdout
    assert "v_gap" not in done.stdout


# STORE's slope with the core on

def slope_signals(slope_mv_per_us, core_off_at=None):
    time = np.linspace(0, 15e-6, 3001)
    store = 0.93 + slope_mv_per_us * 1e3 * time + 2e-4 * np.sin(2 * np.pi * 7.3e6 * time)
    signals = {"time": time, "v(store)": store, "v(xdut.out)": np.where(time > 2e-6, store, 0.0)}
    signals["v(xdut.hystb)"] = store - signals["v(xdut.out)"]
    signals["v(vload)"] = np.where(time > 2e-6, store - 0.001, 0.0)
    signals["v(rf)"] = rf_wave(time)
    signals["v(rf_level)"] = np.full_like(time, 0.254)
    if core_off_at is not None:
        signals["v(vload)"] = np.where(time > core_off_at, 0.0, signals["v(vload)"])
    return signals


@pytest.mark.parametrize("slope", [-1.0, 0.5, 2.0])
def test_store_slope_is_the_mean_over_the_last_microsecond(tmp_path, slope):
    done = run_script("top", write_table(tmp_path / "top.dat", slope_signals(slope)).parent)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["store_slope"]) == pytest.approx(slope, abs=0.02)


def test_store_slope_reads_the_end_of_the_run():
    time = np.linspace(0, 15e-6, 3001)
    store = 1.0 + 2e3 * np.minimum(time, 14e-6) - 3e3 * np.maximum(time - 14e-6, 0.0)
    assert measure.mean_slope(time, store, 1e-6) * 1e-3 == pytest.approx(-3.0, rel=1e-6)
    assert measure.mean_slope(time, store, 0.5e-6) * 1e-3 == pytest.approx(-3.0, rel=1e-6)


def test_store_slope_ignores_uneven_steps():
    # A parabola's least-squares slope over a span is its slope at the centre,
    # whichever way the samples crowd.
    time = np.concatenate((np.linspace(0, 14.5e-6, 300), np.linspace(14.5e-6, 15e-6, 5001)[1:]))
    store = 1.0 + 0.8e9 * np.maximum(time - 14e-6, 0.0) ** 2
    assert measure.mean_slope(time, store, 1e-6) * 1e-3 == pytest.approx(0.8, rel=5e-3)


def test_store_slope_needs_the_core_on_over_the_whole_microsecond(tmp_path):
    done = run_script("top", write_table(tmp_path / "top.dat", slope_signals(0.5, core_off_at=14.5e-6)).parent)
    assert done.returncode == 0, done.stderr
    assert "v_gap = " in done.stdout
    assert "store_slope = " not in done.stdout
    assert "the core is off at 14.50" in done.stdout


def test_store_slope_needs_a_microsecond_of_run():
    time = np.linspace(0, 0.5e-6, 101)
    with pytest.raises(measure.NoEvent, match="shorter than"):
        measure.mean_slope(time, np.ones_like(time), 1e-6)


def test_top_without_vload_fails(tmp_path):
    signals = slope_signals(0.5)
    del signals["v(vload)"]
    done = run_script("top", write_table(tmp_path / "top.dat", signals).parent)
    assert done.returncode == 1
    assert "no vector v(vload)" in done.stderr
    assert "store_slope = " not in done.stdout


# RF peak at the pump input

@pytest.mark.parametrize("phase", [0.0, 0.3, 0.77, 2.1])
def test_crest_is_refined_from_twenty_points_a_cycle(phase):
    time = np.arange(0, 2e-6, 1 / 915e6 / 20)
    wave = 0.01 + 0.348 * np.sin(2 * np.pi * 915e6 * time + phase)
    assert measure.window_peaks(time, wave, 0.2186e-6, 1e-6) == pytest.approx([0.358], rel=2e-4)
    assert measure.window_peaks(time, 0.5 * wave, 0.2186e-6, 1e-6) == pytest.approx([0.179], rel=2e-4)


def test_crest_takes_the_negative_excursion_too():
    time = np.arange(0, 2e-6, 1 / 915e6 / 20)
    wave = -0.02 + 0.348 * np.sin(2 * np.pi * 915e6 * time + 0.5)
    assert measure.window_peaks(time, wave, 0.2186e-6, 1e-6) == pytest.approx([0.368], rel=2e-4)


@pytest.mark.parametrize("first, second", [(0.347, 0.349), (0.349, 0.347)])
def test_each_window_keeps_its_own_largest_crest(first, second):
    time = np.arange(0, 2.3e-6, 1 / 915e6 / 20)
    size = np.where(time < 1.2186e-6, first, second)
    peaks = measure.window_peaks(time, size * np.sin(2 * np.pi * 915e6 * time + 0.3), 0.2186e-6, 1e-6)
    assert peaks == pytest.approx([first, second], rel=2e-4)


def test_window_without_a_crest_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(measure.MeasureError, match="no RF crest"):
        measure.window_peaks(time, np.linspace(0, 1, 301), 0.2186e-6, 1e-6)


def test_top_prints_the_peak_range(tmp_path):
    done = run_script("top", write_table(tmp_path / "top.dat", top_signals()).parent)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["rf_peak_min_mv"]) == pytest.approx(348.0, abs=0.1)
    assert float(figures["rf_peak_max_mv"]) == pytest.approx(348.0, abs=0.1)


@pytest.mark.parametrize("peak", [0.345, 0.352])
def test_top_fails_when_the_peak_leaves_its_window(tmp_path, peak):
    signals = top_signals()
    signals["v(rf)"] = np.where((signals["time"] > 5e-6) & (signals["time"] < 6.5e-6), rf_wave(signals["time"], peak),
                                signals["v(rf)"])
    done = run_script("top", write_table(tmp_path / "top.dat", signals).parent)
    assert done.returncode == 1
    assert "outside 346.5 to 350.0 mV" in done.stderr
    assert "releases" not in done.stdout


# Approach at a lower carrier, then the run at the carrier

def test_top_reads_the_carrier_run_from_its_source(tmp_path):
    done = run_script("top", write_table(tmp_path / "top.dat", top_signals(release=9e-6, carrier=7.3e-6)).parent)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["t_carrier_us"]) == pytest.approx(7.3, abs=0.011)
    assert float(figures["t_release_us"]) == pytest.approx(9.0, abs=0.02)
    assert float(figures["v_gap"]) == pytest.approx(0.03, abs=1e-4)


def test_top_skips_the_first_microsecond_of_each_drive(tmp_path):
    signals = top_signals(release=9e-6, carrier=7.3e-6)
    time = signals["time"]
    ringing = (time < 0.9e-6) | ((time > 7.3e-6) & (time < 8.2e-6))
    signals["v(rf)"] = np.where(ringing, rf_wave(time, 0.39), signals["v(rf)"])
    done = run_script("top", write_table(tmp_path / "top.dat", signals).parent)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["rf_peak_max_mv"]) == pytest.approx(348.0, abs=0.1)


@pytest.mark.parametrize("start, end", [(5.1e-6, 5.6e-6), (8.4e-6, 8.9e-6)])
def test_top_holds_the_peak_in_the_approach_and_at_the_carrier(tmp_path, start, end):
    signals = top_signals(release=9e-6, carrier=7.3e-6)
    time = signals["time"]
    signals["v(rf)"] = np.where((time > start) & (time < end), rf_wave(time, 0.352), signals["v(rf)"])
    done = run_script("top", write_table(tmp_path / "top.dat", signals).parent)
    assert done.returncode == 1
    assert "outside 346.5 to 350.0 mV" in done.stderr


def test_top_fails_when_the_release_comes_before_the_carrier_peak_is_held(tmp_path):
    done = run_script("top", write_table(tmp_path / "top.dat", top_signals(release=7.9e-6, carrier=7.3e-6)).parent)
    assert done.returncode == 1
    assert "before the peak of the run at the carrier was held" in done.stderr
    assert "v_gap" not in done.stdout


@pytest.mark.parametrize("levels, message", [
    (lambda time: np.zeros_like(time), "never on"),
    (lambda time: np.where((time > 7.3e-6) & (time < 15e-6), 0.254, 0.0), "off again after 7.3"),
])
def test_top_fails_without_a_steady_carrier_source(tmp_path, levels, message):
    signals = top_signals(release=9e-6, carrier=7.3e-6)
    signals["v(rf_level)"] = levels(signals["time"])
    done = run_script("top", write_table(tmp_path / "top.dat", signals).parent)
    assert done.returncode == 1
    assert message in done.stderr


def test_window_peaks_stop_at_the_given_end():
    time = np.arange(0, 4e-6, 1 / 915e6 / 20)
    wave = np.where(time < 2.5e-6, 0.348, 0.2) * np.sin(2 * np.pi * 915e6 * time)
    assert measure.window_peaks(time, wave, 0.5e-6, 1e-6, end=2.5e-6) == pytest.approx([0.348, 0.348], rel=2e-4)


@pytest.mark.parametrize("vector", ["v(rf)", "v(rf_level)"])
def test_top_without_an_rf_vector_fails(tmp_path, vector):
    signals = top_signals()
    del signals[vector]
    done = run_script("top", write_table(tmp_path / "top.dat", signals).parent)
    assert done.returncode == 1
    assert f"no vector {vector}" in done.stderr


# broken input must fail

def test_missing_file_fails(tmp_path):
    done = run_script("on", tmp_path)
    assert done.returncode == 1
    assert "does not exist" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("garbled_text.dat", "line 4: not a number"),
    ("short_row.dat", "line 3: 4 values for 5 columns"),
    ("no_header.dat", "has no header of distinct vector names"),
    ("time_backwards.dat", "time does not increase"),
])
def test_garbled_file_fails(tmp_path, case, message):
    (tmp_path / "on.dat").write_text((CASES / "measure" / case).read_text())
    done = run_script("on", tmp_path)
    assert done.returncode == 1, done.stdout
    assert message in done.stderr
    assert " = " not in done.stdout


def test_missing_vector_fails(tmp_path):
    signals = top_signals()
    del signals["v(xdut.hystb)"]
    done = run_script("on", write_table(tmp_path / "on.dat", signals).parent)
    assert done.returncode == 1
    assert "no vector v(xdut.hystb)" in done.stderr


def test_unknown_bench_is_refused(tmp_path):
    assert run_script("thr", tmp_path).returncode == 2
