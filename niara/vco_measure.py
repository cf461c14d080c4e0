"""Oscillator frequency, band seams and lock point"""

import csv

import numpy as np

from niara import waveform


def rising_crossings(time, signal, level=0.0):
    """Interpolated times at which signal rises through level."""
    return waveform.edges(time, signal, level, 1, min_samples=3)


def oscillation(time, plus, minus, skip, periods=4):
    """Frequency and averaging window of a differential oscillation.

    Rising zero crossings of plus - minus bound whole periods. The first skip
    periods after the first crossing are left out, and the frequency is periods
    over the span of the next periods. Returns (frequency, start, stop).
    """
    if int(skip) != skip or skip < 0 or int(periods) != periods or periods < 1:
        raise ValueError(f"skip ({skip}) and periods ({periods}) must be whole counts, periods at least 1")
    skip, periods = int(skip), int(periods)
    time, plus, minus = waveform.checked(time, plus, minus, min_samples=3)
    edges = rising_crossings(time, plus - minus)
    if edges.size < skip + periods + 1:
        raise ValueError(f"only {max(edges.size - 1, 0)} whole periods, {skip} skipped and {periods} averaged needed")
    start, stop = edges[skip], edges[skip + periods]
    return periods / (stop - start), start, stop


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


def rising_and_ordered(tuning):
    """True when every curve rises at each point and each band is slower than the one before at every shared vctrl."""
    bands = _bands_in_order(tuning)
    for band in bands:
        if np.any(np.diff(tuning[band][1]) <= 0):
            return False
    for fast, slow in zip(bands[:-1], bands[1:]):
        v_fast, f_fast = tuning[fast]
        v_slow, f_slow = tuning[slow]
        shared, in_fast, in_slow = np.intersect1d(v_fast, v_slow, return_indices=True)
        if shared.size == 0 or np.any(f_slow[in_slow] >= f_fast[in_fast]):
            return False
    return True


def reaches(tuning, target):
    """Bands whose curve spans target between its window ends."""
    return [band for band, (_, freq) in sorted(tuning.items()) if freq[0] <= target <= freq[-1]]


def lock_candidates(tuning, target, middle):
    """Bands that can hold the lock point, from curves sampled at both window ends.

    Every band that meets target must also be sampled at middle, and the curves must
    pass rising_and_ordered. The crossing vctrl then grows with the band, so the
    crossing nearest middle belongs either to the slowest band that meets target at or
    below middle or to the fastest band that meets it above middle.
    """
    bands = _bands_in_order(tuning)
    reaching = reaches(tuning, target)
    below, above = [], []
    for band in bands:
        vctrl, freq = tuning[band]
        if band not in reaching:
            continue
        at = np.flatnonzero(np.isclose(vctrl, middle, rtol=0.0, atol=1e-9))
        if at.size != 1:
            raise ValueError(f"band {band} meets {target} but has no point at {middle} V")
        (below if freq[at[0]] >= target else above).append(band)
    return sorted(below[-1:] + above[:1])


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
