"""Clock phase widths, duty, delay and average power from simulated waveforms."""

from collections import namedtuple

import numpy as np

from niara import waveform

Phase = namedtuple("Phase", "start width level")
Worst = namedtuple("Worst", "pct start level")


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value}")
    return value


def crossings(time, voltage, threshold):
    """Times at which voltage crosses threshold, linearly interpolated, with +1 for rising and -1 for falling."""
    return waveform.crossings(time, voltage, threshold, strict=False)


def phases(time, voltage, threshold, band=None):
    """Every complete high and low phase, measured at threshold.

    With band (volts), an excursion that passes threshold - band or threshold + band
    and turns back without reaching threshold is a runt. It is returned as a phase of
    its width at the band edge, so a half-formed pulse can't pass as no pulse at all.
    """
    events = []
    at, direction = crossings(time, voltage, threshold)
    events += [(t, "mid", d) for t, d in zip(at, direction)]
    if band is not None:
        band = _positive(band, "band")
        for level, name in ((threshold - band, "low"), (threshold + band, "high")):
            at, direction = crossings(time, voltage, level)
            events += [(t, name, d) for t, d in zip(at, direction)]
    events.sort(key=lambda event: event[0])

    found = []
    last_mid = None
    pending = None
    for t, name, direction in events:
        if name == "mid":
            if last_mid is not None:
                found.append(Phase(last_mid[0], t - last_mid[0], 1 if last_mid[1] > 0 else 0))
            last_mid = (t, direction)
            pending = None
            continue

        # a band edge crossed outward and back with no mid crossing between is a runt
        outward = (name == "low" and direction > 0) or (name == "high" and direction < 0)
        if outward:
            pending = (t, name)
        elif pending is not None and pending[1] == name:
            found.append(Phase(pending[0], t - pending[0], 1 if name == "low" else 0))
            pending = None
    found.sort(key=lambda phase: phase.start)
    return found


def worst_phase(time, voltage, threshold, period, windows=None, band=None):
    """The shortest high or low phase, in percent of period, with its start time and level.

    Only phases lying wholly inside one of windows [(t0, t1), ...] count; the whole record if None.
    """
    period = _positive(period, "period")
    candidates = phases(time, voltage, threshold, band)
    if windows is not None:
        windows = [(float(t0), float(t1)) for t0, t1 in windows]
        if not windows or any(t1 <= t0 for t0, t1 in windows):
            raise ValueError("windows must be non-empty (t0, t1) pairs with t1 > t0")
        candidates = [p for p in candidates
                      if any(t0 <= p.start and p.start + p.width <= t1 for t0, t1 in windows)]
    if not candidates:
        raise ValueError("no complete phase in the waveform")
    shortest = min(candidates, key=lambda phase: phase.width)
    return Worst(100.0 * shortest.width / period, shortest.start, shortest.level)


def min_phase_pct(time, voltage, threshold, period, windows=None, band=None):
    """Shortest high or low phase in percent of period (see worst_phase)."""
    return worst_phase(time, voltage, threshold, period, windows, band).pct


def _window(time, window):
    if window is None:
        return time[0], time[-1]
    t0, t1 = float(window[0]), float(window[1])
    if t1 <= t0:
        raise ValueError("window end must follow its start")
    return t0, t1


def duty_pct(time, voltage, threshold, window=None):
    """High time over whole periods (rising edge to rising edge) inside window, in percent."""
    time, voltage = waveform.checked(time, voltage, strict=False)
    t0, t1 = _window(time, window)
    at, direction = crossings(time, voltage, threshold)
    keep = (at >= t0) & (at <= t1)
    at, direction = at[keep], direction[keep]
    rising = np.nonzero(direction > 0)[0]
    if rising.size < 2:
        raise ValueError("fewer than two rising edges in the window")
    at, direction = at[rising[0]:rising[-1] + 1], direction[rising[0]:rising[-1] + 1]
    high = sum(at[k + 1] - at[k] for k in range(at.size - 1) if direction[k] > 0)
    return 100.0 * high / (at[-1] - at[0])


def edge_delay(time, source, target, threshold, window=None, direction=1):
    """Mean delay from each source edge to the next target edge of the same direction, inside window.

    Every target edge is paired with the latest source edge before it, so the delay must be
    shorter than one period of the source.
    """
    time, source, target = waveform.checked(time, source, target, strict=False)
    t0, t1 = _window(time, window)
    src_at, src_dir = crossings(time, source, threshold)
    dst_at, dst_dir = crossings(time, target, threshold)
    src = src_at[(src_dir == direction) & (src_at >= t0) & (src_at <= t1)]
    dst = dst_at[(dst_dir == direction) & (dst_at >= t0) & (dst_at <= t1)]
    if src.size == 0 or dst.size == 0:
        raise ValueError("no matching edges in the window")
    dst = dst[dst > src[0]]
    if dst.size == 0:
        raise ValueError("no target edge follows a source edge")
    before = src[np.searchsorted(src, dst, side="right") - 1]
    return float(np.mean(dst - before))


def low_phase_margins(time, clock, data, threshold, window=None):
    """How far inside the clock's low phases the data edges fall: the least time from a falling
    clock edge to a data edge, and the least time from a data edge to the next rising clock edge.

    A data edge inside a high phase gives negative margins (its distance to the low phase on
    either side), so a gate fed by the data can be judged by the sign alone.
    """
    time, clock, data = waveform.checked(time, clock, data, strict=False)
    t0, t1 = _window(time, window)
    clk_at, clk_dir = crossings(time, clock, threshold)
    data_at, _ = crossings(time, data, threshold)
    after, before = [], []
    for at in data_at[(data_at >= t0) & (data_at <= t1)]:
        index = np.searchsorted(clk_at, at, side="right")
        if index == 0 or index == clk_at.size:
            continue
        previous, following = clk_at[index - 1], clk_at[index]
        if clk_dir[index - 1] < 0:
            after.append(at - previous)
            before.append(following - at)
        else:
            after.append(at - following)
            before.append(previous - at)
    if not after:
        raise ValueError("no data edge between two clock edges")
    return min(after), min(before)


def mean_over(time, value, window=None):
    """Time average of value over window (trapezoidal)."""
    time, value = waveform.checked(time, value, strict=False)
    t0, t1 = _window(time, window)
    if t0 < time[0] or t1 > time[-1]:
        raise ValueError("window lies outside the record")
    grid = np.concatenate([[t0], time[(time > t0) & (time < t1)], [t1]])
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (t1 - t0))


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path} is empty")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    return {name: data[:, k] for k, name in enumerate(header)}
