"""Oscillator frequency, band seams and lock point"""

import csv

import numpy as np

from niara import waveform


def rising_crossings(time, signal, level=0.0):
    """Interpolated times at which signal rises through level."""
    return waveform.edges(time, signal, level, 1, min_samples=3)


def oscillation(time, plus, minus, skip, periods=4):
    """Frequency and averaging window of a differential oscillation.

    Rising zero crossings of plus - minus after skip bound whole periods, and the
    frequency is their count over the span. Returns (frequency, start, stop).
    """
    time, plus, minus = waveform.checked(time, plus, minus, min_samples=3)
    edges = rising_crossings(time, plus - minus)
    edges = edges[edges >= skip]
    if edges.size < periods + 1:
        raise ValueError(f"only {max(edges.size - 1, 0)} whole periods after {skip:g} s, {periods} needed")
    return (edges.size - 1) / (edges[-1] - edges[0]), edges[0], edges[-1]


def window_mean(time, signal, start, stop):
    """Time average of signal over [start, stop], by the trapezoid rule on the samples inside."""
    time, signal = waveform.checked(time, signal, min_samples=3)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the window must lie inside the waveform and have a length")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def curves(rows):
    """Tuning curves {band: (vctrl, f)} from rows (band, vctrl, f, ...), each sorted by vctrl."""
    found = {}
    for row in rows:
        if len(row) < 3:
            raise ValueError(f"row {row!r} needs band, vctrl and frequency")
        band, vctrl, freq = int(row[0]), float(row[1]), float(row[2])
        if not (np.isfinite(vctrl) and np.isfinite(freq)) or freq <= 0:
            raise ValueError(f"band {band} at {vctrl} V has no usable frequency ({freq})")
        found.setdefault(band, []).append((vctrl, freq))
    if not found:
        raise ValueError("no rows")
    result = {}
    for band, points in found.items():
        points.sort()
        vctrl = np.array([p[0] for p in points])
        if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError(f"band {band} needs two or more distinct vctrl points")
        result[band] = (vctrl, np.array([p[1] for p in points]))
    return result


def _bands_in_order(tuning):
    bands = sorted(tuning)
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError(f"bands {bands} are not consecutive")
    return bands


def band_edges(tuning):
    """{band: (lowest, highest)} frequency in the window."""
    return {band: (float(f.min()), float(f.max())) for band, (_, f) in tuning.items()}


def seam_overlaps(tuning):
    """Overlap of each pair of adjacent bands in percent of the seam frequency.

    A higher band must be slower. The seam between band k and k + 1 runs from the
    bottom of band k up to the top of band k + 1, and the percentage is taken of
    the mean of those two frequencies. A negative value is a gap.
    """
    bands = _bands_in_order(tuning)
    if len(bands) < 2:
        raise ValueError("a seam needs two bands")
    edges = band_edges(tuning)
    seams = []
    for fast, slow in zip(bands[:-1], bands[1:]):
        low_fast, high_fast = edges[fast]
        low_slow, high_slow = edges[slow]
        if low_slow >= low_fast or high_slow >= high_fast:
            raise ValueError(f"band {slow} is not slower than band {fast}")
        seam = 0.5 * (high_slow + low_fast)
        seams.append(100.0 * (high_slow - low_fast) / seam)
    return seams


def worst(values):
    """Smallest value and its index."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    index = int(np.argmin(values))
    return values[index], index


def crossing_vctrl(vctrl, freq, target):
    """(vctrl, slope, segment) where the curve first meets target, linear between points.

    segment is the index of the point below the crossing. Returns None when the
    curve does not reach target inside its points.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape or vctrl.size < 2:
        raise ValueError("vctrl and frequency must be equal-length lists of two or more")
    for k in range(vctrl.size - 1):
        f0, f1 = freq[k], freq[k + 1]
        if (f0 - target) * (f1 - target) <= 0 and f0 != f1:
            slope = (f1 - f0) / (vctrl[k + 1] - vctrl[k])
            return float(vctrl[k] + (target - f0) / slope), float(slope), k
    return None


def lock_point(tuning, target, middle):
    """Band whose vctrl for target lies nearest middle: (band, vctrl, slope, segment)."""
    best = None
    for band in sorted(tuning):
        hit = crossing_vctrl(*tuning[band], target)
        if hit is None:
            continue
        if best is None or abs(hit[0] - middle) < abs(best[1] - middle):
            best = (band, *hit)
    if best is None:
        raise ValueError(f"no band reaches {target} inside the window")
    return best


def read_rows(path):
    """Rows (band, vctrl, f_ghz, power_mw) of a table written by write_rows."""
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or [h.strip() for h in header[:3]] != ["band", "vctrl_v", "f_ghz"]:
            raise ValueError(f"{path} does not start with band, vctrl_v, f_ghz")
        return [(int(r[0]), float(r[1]), float(r[2]), float(r[3])) for r in reader if r]


def write_rows(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "f_ghz", "power_mw"])
        for band, vctrl, freq, power in rows:
            writer.writerow([band, f"{vctrl:.4f}", f"{freq:.5f}", f"{power:.4f}"])
