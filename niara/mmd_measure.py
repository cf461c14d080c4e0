"""Divider counts, delay and power from simulated waveforms."""

import numpy as np

from niara import waveform


def _edge_list(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} must be a flat list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return edges


def rising_edges(time, voltage, threshold):
    """Interpolated times at which voltage rises through threshold."""
    return waveform.edges(time, voltage, threshold, 1)


def interval_counts(clock_edges, out_edges):
    """Input clock edges in each output interval (out[k], out[k + 1]], one count an interval."""
    clock_edges = _edge_list(clock_edges, "clock edges")
    out_edges = _edge_list(out_edges, "output edges")
    if out_edges.size < 2:
        raise ValueError("at least two output edges are needed to count an interval")
    if clock_edges.size == 0 or clock_edges[0] > out_edges[0] or clock_edges[-1] <= out_edges[-2]:
        raise ValueError("the clock edges must span every output interval")
    below = np.searchsorted(clock_edges, out_edges, side="right")
    return np.diff(below).astype(int)


def words_at(time, bits, instants, threshold):
    """Binary word on bits (least significant first) at each instant."""
    if len(bits) == 0:
        raise ValueError("no bits given")
    instants = np.asarray(instants, dtype=float)
    word = np.zeros(instants.size, dtype=int)
    for weight, voltage in enumerate(bits):
        time, voltage = waveform.checked(time, voltage)
        if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
            raise ValueError("an instant lies outside the waveform")
        word += (np.interp(instants, time, voltage) >= threshold).astype(int) << weight
    return word


def ratios_in_force(time, bits, out_edges, threshold):
    """Ratio expected in each interval (out[k], out[k + 1]] for k >= 1.

    The divider loads p[4:0] on its output edge, so the word held in the middle of the
    previous interval is the one in force. Returns one ratio for each of out[1:-1].
    """
    out_edges = _edge_list(out_edges, "output edges")
    if out_edges.size < 3:
        raise ValueError("at least three output edges are needed")
    middles = 0.5 * (out_edges[:-2] + out_edges[1:-1])
    return words_at(time, bits, middles, threshold)


def ratio_errors(counts, expected):
    """Intervals whose count differs from the ratio in force."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.shape != expected.shape or counts.ndim != 1:
        raise ValueError(f"{counts.size} counts against {expected.size} expected ratios")
    if counts.size == 0:
        raise ValueError("nothing to compare")
    return int(np.count_nonzero(counts != expected))


def chain_delay(out_edges, chain):
    """Delay from the source edge to each output edge, walking back one stage at a time.

    chain lists the edges of each stage from the output back to the source. Every stage
    must run slower than its own delay, so the latest earlier edge of a stage is the one
    that caused the edge after it.
    """
    out_edges = _edge_list(out_edges, "output edges")
    stages = [_edge_list(edges, f"stage {index} edges") for index, edges in enumerate(chain)]
    if not stages:
        raise ValueError("the chain needs at least one stage")
    delays = []
    for edge in out_edges:
        at = edge
        for stage in stages:
            index = np.searchsorted(stage, at, side="left") - 1
            if index < 0:
                break
            at = stage[index]
        else:
            delays.append(edge - at)
    if not delays:
        raise ValueError("no output edge has a source edge before it")
    return np.asarray(delays)


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is current (negative when delivering)."""
    time, current = waveform.checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the averaging window must lie inside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return -vdd * charge / (stop - start)


def misplaced_changes(changes, out_edges, intervals, margin):
    """Data changes that do not lie inside their own output interval with margin to spare.

    changes[k] is meant for the interval (out[intervals[k]], out[intervals[k] + 1]).
    A change outside the recorded edges counts as misplaced.
    """
    out_edges = _edge_list(out_edges, "output edges")
    changes = np.asarray(changes, dtype=float)
    intervals = np.asarray(intervals, dtype=int)
    if changes.shape != intervals.shape or changes.ndim != 1:
        raise ValueError(f"{changes.size} changes against {intervals.size} intervals")
    if margin < 0:
        raise ValueError("the margin must not be negative")
    inside = (intervals >= 0) & (intervals + 1 < out_edges.size)
    start = out_edges[np.clip(intervals, 0, out_edges.size - 1)]
    stop = out_edges[np.clip(intervals + 1, 0, out_edges.size - 1)]
    placed = inside & (changes > start + margin) & (changes < stop - margin)
    return int(np.count_nonzero(~placed))
