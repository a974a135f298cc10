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
                                            "v(xdut.ready)": ready, "v(vload)": vload})
        done = run_script("ramp", tmp_path)
        assert done.returncode == 0, done.stderr
        assert "vload_max = 0.07\n" in done.stdout
        assert "v_ref_ok = 0.425" in done.stdout


def top_signals(out_start=0.0):
    time = np.linspace(0, 20e-6, 2001)
    store = 0.995 + np.minimum(time, 2e-6) * 2.5e3 - np.where(time > 2e-6, 0.09, 0.0)
    out = np.where(time > 2e-6, store, out_start)
    vload = np.where(time > 2e-6, store - 0.03 * np.minimum((time - 2e-6) / 1e-6, 1.0), 0.0)
    return {"time": time, "v(store)": store, "v(xdut.out)": out, "v(xdut.hystb)": store - out, "v(vload)": vload}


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


def test_top_without_release_prints_zero_events_and_no_gap(tmp_path):
    signals = top_signals()
    signals["v(xdut.out)"] = np.zeros_like(signals["time"])
    signals["v(xdut.hystb)"] = signals["v(store)"]
    signals["v(vload)"] = np.zeros_like(signals["time"])
    done = run_script("top", write_table(tmp_path / "top.dat", signals).parent)
    assert done.returncode == 0
    assert "releases = 0" in done.stdout
    assert "v_gap" not in done.stdout


# broken input must fail

def test_missing_file_fails(tmp_path):
    done = run_script("on", tmp_path)
    assert done.returncode == 1
    assert "does not exist" in done.stderr


@pytest.mark.parametrize("case", ["garbled_text.dat", "short_row.dat", "no_header.dat", "time_backwards.dat"])
def test_garbled_file_fails(tmp_path, case):
    (tmp_path / "on.dat").write_text((CASES / "measure" / case).read_text())
    done = run_script("on", tmp_path)
    assert done.returncode == 1, done.stdout


def test_missing_vector_fails(tmp_path):
    signals = top_signals()
    del signals["v(xdut.hystb)"]
    done = run_script("on", write_table(tmp_path / "on.dat", signals).parent)
    assert done.returncode == 1
    assert "no vector v(xdut.hystb)" in done.stderr


def test_unknown_bench_is_refused(tmp_path):
    assert run_script("thr", tmp_path).returncode == 2
