#!/usr/bin/env python3
"""Lock transient plot"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from niara import loop_measure, spice  # noqa: E402

# columns of the loop bench's settling run (settle.txt)
COLUMNS = ("ref", "div", "vctrl", "acq_en", "trk_en", "lock", "preset", "bias_pd", "lor")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py SETTLE_WRDATA PICTURE")
    print(f"reading {sys.argv[1]}", flush=True)
    waves = spice.read_wrdata(sys.argv[1], COLUMNS)
    vdd = float(np.max(waves["ref"]))
    time = waves["time"]

    # phase error by reference cycle
    reference = loop_measure.crossings(time, waves["ref"], vdd / 2)
    divider = loop_measure.crossings(time, waves["div"], vdd / 2)
    errors = loop_measure.phase_errors(reference, divider)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True)
    upper.plot(1e9 * reference, 1e12 * errors, marker=".", linewidth=0.8)
    upper.axhline(20, color="grey", linestyle="--", linewidth=0.7)
    upper.axhline(-20, color="grey", linestyle="--", linewidth=0.7)
    upper.set_ylabel("phase error (ps)")
    upper.grid(alpha=0.3)
    lower.plot(1e9 * time, 1e3 * waves["vctrl"], linewidth=0.8, label="vctrl")
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    fall = loop_measure.crossings(time, waves["acq_en"], vdd / 2, rising=False)
    for axes in (upper, lower):
        for edge in fall:
            axes.axvline(1e9 * edge, color="tab:red", linewidth=0.7)
    upper.set_title("Settling run, N = 24, tt (acq_en falls at red)")
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot written to {sys.argv[2]}")


if __name__ == "__main__":
    main()
