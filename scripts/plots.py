"""Plots for the README from recorded runs."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "signoff"


def plot_top(path, output):
    """STORE and the load rail through release, from the whole-circuit bench."""
    table = measure.read_table(path)
    time = table["time"] * 1e6
    step = max(1, len(time) // 4000)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time[::step], table["v(store)"][::step], label="STORE")
    axis.plot(time[::step], table["v(vload)"][::step], label="VLOAD")
    axis.plot(time[::step], table["v(xdut.out)"][::step], label="OUT", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Whole macro from RF at 350 mV peak, typ, extracted core")
    axis.legend(loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def plot_trim(path, output):
    """Release level at 35 C against the trim code."""
    codes, levels = [], []
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            found = re.search(r"force_code=(\d+)", line["where"])
            if line["row"] == "release" and found:
                codes.append(int(found[1]))
                levels.append(float(line["value"]))
    if len(codes) != 16:
        raise SystemExit(f"plots: {path} holds {len(codes)} trim codes, not 16")
    order = np.argsort(codes)
    codes, levels = np.array(codes)[order], np.array(levels)[order]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(codes, levels * 1e3, "o-")
    axis.axhline(1000, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("release level (mV)")
    axis.set_title("Release level at 35 C, typ, schematic")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main(argv):
    top = Path(argv[1]) if len(argv) > 1 else BUILD / "skov_harvest.sim.top" / "spec" / "top" / "typ" / "top.dat"
    trim = Path(argv[2]) if len(argv) > 2 else BUILD / "skov_harvest.sim.thr" / "spec" / "values.csv"
    plot_top(top, ROOT / "doc" / "top_typ.png")
    if trim.is_file():
        plot_trim(trim, ROOT / "doc" / "trim_codes.png")
    else:
        print(f"plots: {trim} does not exist, so doc/trim_codes.png is left as it is")


if __name__ == "__main__":
    main(sys.argv)
