#!/usr/bin/env python3
"""Phase noise by source"""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_spectrum(path):
    """Frequencies and one dBc/Hz column for each source from the model bench's noise spectrum table."""
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or "total" not in rows[0]:
        raise SystemExit(f"{path} is not a noise spectrum table")
    names = rows[0][1:]
    try:
        values = np.array([[float(item) for item in row] for row in rows[1:]])
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None
    if values.shape[1] != len(names) + 1:
        raise SystemExit(f"{path}: a row does not match the header")
    return values[:, 0], {name: values[:, index + 1] for index, name in enumerate(names)}


def read_jitter(path):
    """rms jitter (ps) by source from the model bench's jitter table."""
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["source", "jitter_ps"]:
        raise SystemExit(f"{path} is not a jitter table")
    return {row[0]: float(row[1]) for row in rows[1:]}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_noise.py RUN_FOLDER CORNER PICTURE")
    folder, corner, picture = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    spectrum = folder / f"noise_spectrum_{corner}.csv"
    print(f"reading {spectrum}", flush=True)
    frequency, sources = read_spectrum(spectrum)
    jitter = read_jitter(folder / f"noise_jitter_{corner}.csv")

    # draw each source and the total
    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=100)
    for name, level in sources.items():
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 1.0}
        axes.semilogx(frequency, level, label=f"{name}, {jitter.get(name, float('nan')):.2f} ps", **style)
    axes.set_xlabel("offset from 5.0039 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(np.min(sources["total"]) - 40, -200), np.max(sources["total"]) + 10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Phase noise by source, {corner} (estimate, rms 10 kHz to 100 MHz)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"plot written to {picture}")


if __name__ == "__main__":
    main()
