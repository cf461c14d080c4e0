"""Loop figures from transient waveforms"""

import numpy as np

from niara import waveform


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
