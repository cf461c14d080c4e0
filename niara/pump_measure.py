"""Charge-pump figures from ngspice output"""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Simulator output that can't give the figure asked for."""


def read_columns(path, names):
    """Columns of an ngspice wrdata file: 'time' and one array for each name, in order."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not numeric: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def charge(time, current, start, stop):
    """Integral of current from start to stop, with the waveform cut at both ends."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise MeasureError("time and current must be equal arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the run {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def pulse_charge(time, current, window, quiet):
    """Charge delivered in window, less the quiet-window mean current over the same span."""
    start, stop = window
    idle = charge(time, current, *quiet) / (quiet[1] - quiet[0])
    return charge(time, current, start, stop) - idle * (stop - start)


def mismatch_pct(q_up, q_dn):
    """Up/down mismatch in percent of the mean magnitude; up charge is positive, down negative."""
    if not q_up > 0:
        raise MeasureError(f"up charge {q_up:g} C is not positive")
    if not q_dn < 0:
        raise MeasureError(f"down charge {q_dn:g} C is not negative")
    return 100.0 * (q_up + q_dn) / (0.5 * (q_up - q_dn))


def lock_offset(q_net, q_up, q_dn, width):
    """Static phase offset in seconds: net charge of equal up and down pulses over the mean pump current,
    which comes from the charges of one up and one down pulse of the given width."""
    if not width > 0:
        raise MeasureError(f"pulse width {width:g} s is not positive")
    if not q_up > 0:
        raise MeasureError(f"up charge {q_up:g} C is not positive")
    if not q_dn < 0:
        raise MeasureError(f"down charge {q_dn:g} C is not negative")
    if not np.isfinite(q_net):
        raise MeasureError("net charge is NaN or infinite")
    return float(q_net) / (0.5 * (q_up - q_dn) / width)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no values to choose from")
    if not all(np.isfinite(values)):
        raise MeasureError("a value is NaN or infinite")
    return max(values, key=abs)


def read_sweep(path, names):
    """A DC sweep from wrdata: the swept value and one array for each name."""
    columns = read_columns(path, names)
    columns["sweep"] = columns.pop("time")
    return columns


def current_ratios(numerators, denominators):
    """Ratio of each current to its partner, both given as magnitudes in the same order."""
    numerators = np.asarray(numerators, dtype=float)
    denominators = np.asarray(denominators, dtype=float)
    if numerators.shape != denominators.shape or numerators.ndim != 1 or numerators.size == 0:
        raise MeasureError(f"{numerators.size} currents against {denominators.size} partners")
    if not (np.all(np.isfinite(numerators)) and np.all(np.isfinite(denominators))):
        raise MeasureError("a current is NaN or infinite")
    if np.any(numerators <= 0) or np.any(denominators <= 0):
        raise MeasureError("every current must be a positive magnitude")
    return numerators / denominators
