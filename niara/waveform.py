"""Shared waveform checks and crossings"""

import numpy as np


def checked(time, *signals, min_samples=2, strict=True):
    """Time and signals as float arrays, after refusing a garbled waveform.

    With strict, time must rise at every sample. Without it, repeated time points
    are accepted and only a step back is refused.
    """
    # convert and size
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < min_samples:
        raise ValueError(f"a waveform needs at least {min_samples} samples")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise ValueError(f"signal has {signal.size} samples against {time.size} time points")
        arrays.append(signal)

    # refuse bad values
    if not all(np.all(np.isfinite(array)) for array in [time] + arrays):
        raise ValueError("waveform holds NaN or infinite values")
    step = np.diff(time)
    if strict and np.any(step <= 0):
        raise ValueError("time must rise strictly")
    if np.any(step < 0):
        raise ValueError("time is not monotonic")
    return (time, *arrays)


def crossings(time, voltage, level, min_samples=2, strict=True):
    """Interpolated times at which voltage passes level, with +1 for rising and -1 for falling.

    A sample exactly at level counts as above it.
    """
    time, voltage = checked(time, voltage, min_samples=min_samples, strict=strict)

    # find level passes
    above = voltage >= level
    index = np.nonzero(above[1:] != above[:-1])[0]

    # interpolate between the two samples
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return at, np.where(above[index + 1], 1, -1)


def edges(time, voltage, level, direction, min_samples=2, strict=True):
    """Interpolated times at which voltage passes level, rising (direction +1) or falling (-1)."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    at, sense = crossings(time, voltage, level, min_samples=min_samples, strict=strict)
    return at[sense == direction]
