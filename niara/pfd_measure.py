"""Phase detector figures from simulated waveforms."""

from collections import namedtuple

import numpy as np

Step = namedtuple("Step", "phase up dn up_trk dn_trk clip near")
Sides = namedtuple("Sides", "up dn")

PULSES = ("up", "dn", "up_trk", "dn_trk")


def _checked(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if voltage.shape != time.shape:
        raise ValueError(f"signal has {voltage.size} samples against {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, voltage


def edges(time, voltage, threshold, direction):
    """Interpolated times at which voltage crosses threshold, rising (direction +1) or falling (-1)."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    time, voltage = _checked(time, voltage)
    above = voltage >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == (direction > 0)]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, voltage, threshold):
    """Complete high pulses as (start, end) pairs. A pulse already high at the start or still high at the end is left out."""
    rises = edges(time, voltage, threshold, 1)
    falls = edges(time, voltage, threshold, -1)
    found = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            found.append((start, later[0]))
    return found


def level_at(time, voltage, at, threshold):
    """Logic level (0 or 1) of a waveform at one instant."""
    time, voltage = _checked(time, voltage)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:g} s lies outside the waveform")
    return int(np.interp(at, time, voltage) >= threshold)


def period(time, voltage, threshold, skip=0.0):
    """Mean period of the rising edges after skip seconds."""
    rises = edges(time, voltage, threshold, 1)
    rises = rises[rises >= skip]
    if rises.size < 3:
        raise ValueError(f"only {rises.size} rising edges after {skip:g} s, too few for a period")
    return (rises[-1] - rises[0]) / (rises.size - 1)


def step_table(waves, threshold, ref_period, first=0):
    """One Step per reference cycle from first on.

    waves holds 'time' and the nets ref, fb, up, dn, up_trk, dn_trk, clip and near.
    phase is the feedback edge minus the reference edge at the PFD inputs (positive
    when the reference leads). Pulse widths are those that start within half a period
    of the reference edge, and the flags are read at that cycle's falling reference
    edge, where the logic samples them.
    """
    missing = [name for name in ("time", "ref", "fb", "clip", "near") + PULSES if name not in waves]
    if missing:
        raise ValueError(f"missing waveforms: {', '.join(missing)}")
    time = np.asarray(waves["time"], dtype=float)
    half = ref_period / 2
    ref_rises = edges(time, waves["ref"], threshold, 1)
    ref_falls = edges(time, waves["ref"], threshold, -1)
    fb_rises = edges(time, waves["fb"], threshold, 1)
    widths = {name: pulses(time, waves[name], threshold) for name in PULSES}
    steps = []
    for edge in ref_rises[first:]:
        fb = fb_rises[np.abs(fb_rises - edge) < half]
        fall = ref_falls[(ref_falls > edge) & (ref_falls < edge + ref_period)]
        if fb.size != 1 or fall.size != 1:
            break
        row = {}
        for name in PULSES:
            inside = [end - start for start, end in widths[name] if abs(start - edge) < half]
            if len(inside) > 1:
                raise ValueError(f"{name} pulses {len(inside)} times in the cycle at {edge:g} s")
            row[name] = inside[0] if inside else 0.0
        flags = {name: level_at(time, waves[name], fall[0], threshold) for name in ("clip", "near")}
        steps.append(Step(fb[0] - edge, row["up"], row["dn"], row["up_trk"], row["dn_trk"], **flags))
    if not steps:
        raise ValueError("no complete reference cycle with one feedback edge")

    # A pulse cut off by the end of the run would be left out, and its cycle read as no pulse.
    for name in PULSES:
        if level_at(time, waves[name], time[-1], threshold):
            raise ValueError(f"{name} is still high at the end of the run")
    return steps


def reset_delay(steps, aligned=5e-12):
    """Reset delay: the wider of up and dn in the cycle with the smallest phase, which must be within aligned."""
    step = min(steps, key=lambda s: abs(s.phase))
    if abs(step.phase) > aligned:
        raise ValueError(f"no cycle with aligned edges (closest {step.phase * 1e12:.1f} ps)")
    if step.up <= 0 or step.dn <= 0:
        raise ValueError("aligned edges gave no pulse on up or dn")
    return max(step.up, step.dn)


def window_width(steps, beyond):
    """Tracking pulse width (up side, dn side) in the cycles whose phase lies beyond +-beyond, where the window clips."""
    up = [s.up_trk for s in steps if s.phase >= beyond]
    dn = [s.dn_trk for s in steps if s.phase <= -beyond]
    if not up or not dn:
        raise ValueError(f"no cycle beyond +-{beyond * 1e12:.0f} ps on both sides")
    if min(up + dn) <= 0:
        raise ValueError("a clipped cycle gave no tracking pulse")
    return Sides(float(np.mean(up)), float(np.mean(dn)))


def clip_point(window, t_rst):
    """Phase error at which the window starts to cut: the mean clipped width less the reset delay.

    The tracking pulse of an error e is e + t_rst wide, so the window of width dt clips at dt - t_rst.
    """
    if t_rst <= 0:
        raise ValueError("the reset delay must be positive")
    clip = (window.up + window.dn) / 2 - t_rst
    if clip <= 0:
        raise ValueError(f"the window ({min(window) * 1e12:.1f} ps) is no wider than the reset delay")
    return clip


def gate_delay(steps, below):
    """Median shortening of the leading pulse by its tracking gate (up side, dn side), over cycles with |phase| under below."""
    found = []
    for sign, full, gated in ((1, "up", "up_trk"), (-1, "dn", "dn_trk")):
        cut = [getattr(s, full) - getattr(s, gated) for s in steps
               if 0 < s.phase * sign < below and getattr(s, gated) > 0]
        if not cut:
            raise ValueError(f"no unclipped cycle within {below * 1e12:.0f} ps with {full} leading")
        found.append(float(np.median(cut)))
    return Sides(*found)


def clip_errors(steps, window, guard, offset=Sides(0.0, 0.0)):
    """Cycles whose clip flag disagrees with the leading pulse outlasting the window of its side.

    The pulse is taken less offset (the tracking gate's own shortening on that side), so that it is
    compared with the window as the tracking pulse sees it. Pulses within guard of the window may go
    either way, because the gate cuts a pulse gradually over its last few picoseconds.
    """
    wrong = 0
    for s in steps:
        side = 0 if s.phase >= 0 else 1
        width = max(s.up, s.dn) - offset[side]
        if abs(width - window[side]) < guard:
            continue
        wrong += int(s.clip != (width > window[side]))
    return wrong


def _side(steps, sign):
    return sorted((s for s in steps if s.phase * sign >= 0 or abs(s.phase) < 1e-12), key=lambda s: abs(s.phase))


def lock_window(steps):
    """Largest |phase| on each side below which every cycle sets near (0 when the aligned cycle does not)."""
    found = []
    for sign in (1, -1):
        reach = 0.0
        for s in _side(steps, sign):
            if not s.near:
                break
            reach = abs(s.phase)
        found.append(reach)
    return Sides(*found)


def near_errors(steps):
    """Cycles that set near beyond the lock window of their side, or fail to set it inside."""
    reach = lock_window(steps)
    wrong = 0
    for sign, limit in ((1, reach.up), (-1, reach.dn)):
        for s in _side(steps, sign):
            if abs(s.phase) < 1e-12 and sign < 0:
                continue
            wrong += int(s.near != (abs(s.phase) <= limit))
    return wrong


def gain_errors(steps, deadband, slack=1e-12):
    """Steps where up minus dn falls as the phase rises (by more than slack), or has the wrong sign beyond deadband.

    Counted for the full pulses and for the tracking pulses.
    """
    ordered = sorted(steps, key=lambda s: s.phase)
    wrong = 0
    for high, low in (("up", "dn"), ("up_trk", "dn_trk")):
        net = [getattr(s, high) - getattr(s, low) for s in ordered]
        wrong += sum(int(b < a - slack) for a, b in zip(net, net[1:]))
        for s, value in zip(ordered, net):
            if abs(s.phase) > deadband and np.sign(value) != np.sign(s.phase):
                wrong += 1
    return wrong


def gain_slope(steps, span):
    """Least-squares slope of up minus dn width against phase, over |phase| <= span."""
    inside = [s for s in steps if abs(s.phase) <= span]
    if len(inside) < 3:
        raise ValueError(f"only {len(inside)} cycles within +-{span * 1e12:.0f} ps")
    phase = np.array([s.phase for s in inside])
    net = np.array([s.up - s.dn for s in inside])
    return float(np.polyfit(phase, net, 1)[0])
