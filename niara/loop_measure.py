"""Loop figures from transient waveforms"""

import numpy as np

from niara import mmd_measure, waveform


def crossings(time, voltage, level, rising=True):
    """Times at which voltage crosses level, linearly interpolated."""
    return waveform.edges(time, voltage, level, 1 if rising else -1, strict=False)


def phase_errors(reference_edges, divider_edges):
    """Divider edge minus reference edge for every reference edge, paired to the nearest divider edge.

    A positive error means the divider lags the reference.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise ValueError("no edges to pair")
    nearest = np.searchsorted(divider_edges, reference_edges)
    errors = []
    for edge, index in zip(reference_edges, nearest):
        candidates = divider_edges[max(index - 1, 0):index + 1]
        errors.append(candidates[np.argmin(np.abs(candidates - edge))] - edge)
    return np.array(errors)


def settle_cycles(errors, limit, window=8):
    """Reference cycles until the mean of |error| over the last `window` cycles falls below limit for good.

    Cycle k counts the first k errors. Returns None if the run ends unsettled.
    """
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.ndim != 1 or errors.size < window:
        raise ValueError(f"need at least {window} cycles of phase error")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase error holds a non-finite value")
    means = np.convolve(errors, np.ones(window) / window, mode="valid")
    cycles = np.arange(window, errors.size + 1)
    bad = np.nonzero(means >= limit)[0]
    if bad.size == 0:
        return int(cycles[0])
    if bad[-1] == means.size - 1:
        return None
    return int(cycles[bad[-1] + 1])


def flag_cycles(reference_edges, flag_time):
    """Reference cycles from the start until the flag rises: the count of reference edges before it."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if flag_time is None or not np.isfinite(flag_time):
        return None
    return int(np.count_nonzero(reference_edges <= flag_time))


def _edge_times(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} must be a non-empty flat list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return edges


def divider_delay(oscillator_edges, divider_edges):
    """Delay of each divider edge after the latest oscillator edge before it.

    Whole oscillator periods only renumber the edges, so the delay is known modulo one period.
    """
    oscillator_edges = _edge_times(oscillator_edges, "oscillator edges")
    divider_edges = _edge_times(divider_edges, "divider edges")
    index = np.searchsorted(oscillator_edges, divider_edges, side="left") - 1
    kept = index >= 0
    if not np.any(kept):
        raise ValueError("no divider edge has an oscillator edge before it")
    return divider_edges[kept] - oscillator_edges[index[kept]]


def count_errors(oscillator_edges, divider_edges, ratio):
    """Divider periods that hold other than ratio oscillator edges, and the counts themselves."""
    counts = mmd_measure.interval_counts(oscillator_edges, divider_edges)
    return int(np.count_nonzero(counts != ratio)), counts


def sign_errors(errors, step, tolerance):
    """Cycles after a phase step whose error did not move towards zero by at least tolerance.

    errors[step] is the first error after the step. A loop that corrects with the wrong sign,
    or not at all, scores every cycle.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("phase errors must be a flat list of finite values")
    if not 0 <= step <= errors.size - 3:
        raise ValueError(f"need at least two cycles after the step, have {errors.size - step - 1}")
    if abs(errors[step]) <= 2 * tolerance:
        raise ValueError("the step left no phase error to correct")
    before = errors[step:-1]
    moves = np.diff(errors[step:])
    return int(np.count_nonzero(moves * np.sign(before) > -tolerance))
