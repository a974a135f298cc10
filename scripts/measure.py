"""Waveform measurements of the wake-path and whole-circuit benches."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The waveform file is missing or garbled."""


class InvalidRun(Exception):
    """The bench did not hold a condition that its figures rest on."""


class NoEvent(Exception):
    """The circuit never did what the figure measures, so the figure is not printed."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise MeasureError(f"{path} has no header of distinct vector names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name}; there are {', '.join(table)}")
    return table[name]


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level (a number or an array) upwards, or downwards."""
    difference = np.asarray(signal, float) - level
    sign = -1.0 if not rising else 1.0
    before, after = sign * difference[:-1], sign * difference[1:]
    found = np.nonzero((before < 0) & (after >= 0))[0]
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise NoEvent(f"{when * 1e6:.3f} us lies outside the run, {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
    return float(np.interp(when, time, signal))


def first_release(time, out, hystb):
    """The first time the comparator's OUT rises through its inverse HYSTB."""
    found = crossings(time, out - hystb, 0.0)
    if not len(found):
        raise NoEvent("the comparator never released")
    return float(found[0])


def switch_on_events(time, vload, store, on=0.5, off=0.2):
    """How often the load rail rises above on x STORE, re-armed only once it has fallen below off x STORE."""
    count, armed = 0, True
    for load, supply in zip(vload, store):
        if armed and load > on * supply:
            count, armed = count + 1, False
        elif not armed and load < off * supply:
            armed = True
    return count


def settle_level(time, store, vref, ready, tolerance=0.005):
    """STORE at the moment after which VREF stays within tolerance of its final value and READY stays high."""
    unsettled = (np.abs(vref - vref[-1]) > tolerance) | (ready < 0.5 * store)
    if unsettled[-1]:
        raise NoEvent("READY is low at the end of the run")
    late = np.nonzero(unsettled)[0]
    if not len(late):
        return float(store[0])
    return float(store[late[-1] + 1])


def gap_after(time, store, vload, when, delay=10e-6):
    return value_at(time, store, when + delay) - value_at(time, vload, when + delay)


def mean_slope(time, signal, window):
    """Slope of the least-squares line through signal over the last window seconds, in units per second.

    The fit is taken over time, not over samples, so the simulator's uneven steps
    carry no weight, and ripple within the window averages out.
    """
    start = time[-1] - window
    if start < time[0]:
        raise NoEvent(f"the run lasts {(time[-1] - time[0]) * 1e6:.3f} us, shorter than the {window * 1e6:.3f} us window")
    inside = time > start
    when = np.concatenate(([start], time[inside]))
    level = np.concatenate(([value_at(time, signal, start)], signal[inside]))
    centre = start + window / 2
    mean_level = np.trapezoid(level, when) / window
    covariance = np.trapezoid((when - centre) * (level - mean_level), when)
    spread = np.trapezoid((when - centre) ** 2, when)
    return float(covariance / spread)


def on_throughout(time, vload, store, start, share=0.5):
    """Fail unless the load rail stays above share x STORE from start to the end of the run."""
    inside = time >= start
    low = np.nonzero(inside & (vload <= share * store))[0]
    if len(low):
        raise NoEvent(f"the core is off at {time[low[0]] * 1e6:.3f} us, inside the last "
                      f"{(time[-1] - start) * 1e6:.3f} us (VLOAD {vload[low[0]]:.4f} V, STORE {store[low[0]]:.4f} V)")
    if value_at(time, vload, start) <= share * value_at(time, store, start):
        raise NoEvent(f"the core is off at {start * 1e6:.3f} us, where the last microsecond begins")


def peak_excursions(time, signal):
    """Each local crest of |signal|, its height taken from a parabola through it and its neighbours.

    A sampled sine at 20 points a cycle misses its crest by up to 1.2 %, which the
    parabola brings below 0.01 %.
    """
    size = np.abs(np.asarray(signal, float))
    inner = np.nonzero((size[1:-1] >= size[:-2]) & (size[1:-1] > size[2:]))[0] + 1
    if not len(inner):
        return time[:0], size[:0]
    before, after = time[inner - 1] - time[inner], time[inner + 1] - time[inner]
    rise, fall = size[inner - 1] - size[inner], size[inner + 1] - size[inner]
    curve = (fall / after - rise / before) / (after - before)
    slope = fall / after - curve * after
    bent = curve < 0
    safe = np.where(bent, curve, -1.0)
    crest = np.where(bent, size[inner] - slope ** 2 / (4 * safe), size[inner])
    return time[inner], np.maximum(crest, size[inner])


def window_peaks(time, signal, start, width, end=None):
    """Largest refined excursion of each whole window from start to end, or to the end of the run."""
    crest_time, crest = peak_excursions(time, signal)
    end = time[-1] if end is None else end
    peaks = []
    begin = start
    while begin + width <= end + 1e-12:
        chosen = crest[(crest_time >= begin) & (crest_time < begin + width)]
        if not len(chosen):
            raise MeasureError(f"no RF crest between {begin * 1e6:.3f} and {(begin + width) * 1e6:.3f} us")
        peaks.append(float(np.max(chosen)))
        begin += width
    if not peaks:
        raise MeasureError("the run is shorter than one RF window")
    return peaks


def low_at_start(table, names, fraction=0.1):
    """Fail unless each named node starts below fraction x STORE."""
    store = column(table, "v(store)")[0]
    high = [name for name in names if column(table, name)[0] > fraction * max(store, 1e-3)]
    if high:
        raise MeasureError(f"{', '.join(high)} not low at t = 0 (STORE {store:.4f} V)")


# figures of each bench

def ramp(table):
    time, store = column(table, "time"), column(table, "v(store)")
    vref, ready, vload = column(table, "v(xdut.vref)"), column(table, "v(xdut.ready)"), column(table, "v(vload)")
    out = column(table, "v(xdut.out)")
    yield "vload_max", float(np.max(vload))
    yield "out_max", float(np.max(out))
    yield "v_ref_ok", settle_level(time, store, vref, ready)


def on(table):
    time, store, vload = column(table, "time"), column(table, "v(store)"), column(table, "v(vload)")
    released = first_release(time, column(table, "v(xdut.out)"), column(table, "v(xdut.hystb)"))
    yield "t_release_us", released * 1e6
    yield "v_drop", gap_after(time, store, vload, released)


RF_WINDOW_MV = (346.5, 350.0)
RF_FROM = 1e-6
RF_WIDTH = 1e-6


def carrier_start(time, level):
    """When the run at the carrier takes over from the approach: its source's amplitude is zero before and set after."""
    on = np.asarray(level) > 0
    if not np.any(on):
        raise InvalidRun("the source at the carrier is never on")
    first = int(np.argmax(on))
    if not np.all(on[first:]):
        raise InvalidRun(f"the source at the carrier is off again after {time[first] * 1e6:.3f} us")
    return float(time[first])


def top(table):
    low_at_start(table, ["v(xdut.out)", "v(vload)"])
    time, store, vload = column(table, "time"), column(table, "v(store)"), column(table, "v(vload)")

    # Hold the pump input's peak in its window in every microsecond of the
    # approach and of the run at the carrier, each once its source has rung
    # up the match and taken hold
    carrier = carrier_start(time, column(table, "v(rf_level)"))
    rf = column(table, "v(rf)")
    peaks = []
    if carrier - RF_FROM >= RF_WIDTH:
        peaks += window_peaks(time, rf, RF_FROM, RF_WIDTH, end=carrier)
    peaks += window_peaks(time, rf, carrier + RF_FROM, RF_WIDTH)
    low, high = 1e3 * min(peaks), 1e3 * max(peaks)
    yield "t_carrier_us", carrier * 1e6
    yield "rf_peak_min_mv", low
    yield "rf_peak_max_mv", high
    yield "rf_peak_end_mv", 1e3 * peaks[-1]
    if low < RF_WINDOW_MV[0] or high > RF_WINDOW_MV[1]:
        raise InvalidRun(f"the RF peak at the pump input ran from {low:.2f} to {high:.2f} mV, "
                         f"outside {RF_WINDOW_MV[0]} to {RF_WINDOW_MV[1]} mV")

    yield "releases", switch_on_events(time, vload, store)
    released = first_release(time, column(table, "v(xdut.out)"), column(table, "v(xdut.hystb)"))
    yield "t_release_us", released * 1e6
    if released < carrier + RF_FROM:
        raise InvalidRun(f"the comparator released at {released * 1e6:.3f} us, before the peak of the run at the "
                         f"carrier was held, from {(carrier + RF_FROM) * 1e6:.3f} us")
    yield "v_gap", gap_after(time, store, vload, released)

    # Take STORE's slope only while the core is on, since an idle core costs the pump nothing.
    on_throughout(time, vload, store, time[-1] - 1e-6)
    yield "store_slope", mean_slope(time, store, 1e-6) * 1e-3


BENCHES = {"ramp": ramp, "on": on, "top": top}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"measuring {name} from {folder / (name + '.dat')}")
    try:
        for key, value in BENCHES[name](read_table(folder / f"{name}.dat")):
            if not math.isfinite(value):
                raise MeasureError(f"{key} is not finite")
            print(f"{key} = {value:.6g}")
    except (MeasureError, InvalidRun) as error:
        print(f"measure.py {name} failed: {error}", file=sys.stderr)
        return 1
    except NoEvent as error:
        print(f"measure.py {name}: the remaining figures are not printed, because {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
