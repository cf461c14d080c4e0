"""NIARA loop model, edge by edge"""

import heapq
import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

GRID_STEP = 1e-3


class ModelError(ValueError):
    """A fit or a model input that cannot be used."""


@dataclass
class LoopFit:
    """Everything the model takes from the block benches at one corner.

    bands maps a band code to its measured tuning row, (control voltages, frequencies). Bands without a
    row take the period interpolated linearly in the band code between the nearest rows that cover
    the window, which the band bank's binary-weighted capacitors make nearly exact. lock_charge is
    the tracking pump's net charge (C, positive into vctrl) when its up and down pulses run together
    for the reset delay, as they do in every cycle that the window does not clip.

    acq_branch_r and acq_branch_c give the loop filter's acquisition branch, a resistor and capacitor that
    acq_en connects from vctrl to ground, as ratios to R and C1, so that they follow rscale and cscale.
    The netlist holds them, but the fit takes them as designed, as it takes acq_ratio.
    """

    corner: str
    vdd: float
    f_ref: float
    bands: dict
    pump_vctrl: list
    pump_up: list
    pump_dn: list
    leakage: float
    r: float
    c1: float
    c2: float
    t_rst: float
    delta_t: float
    w_lock: float
    divider_delay: float
    vpreset: float
    vpreset_high: float = None
    window_period: float = None
    acq_ratio: float = 4.0
    acq_branch_r: float = 3.0
    acq_branch_c: float = 0.3
    lock_charge: float = 0.0
    pump_code: int = 0
    pump_codes: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)

    def __post_init__(self):
        self.bands = {int(band): (np.asarray(row[0], dtype=float), np.asarray(row[1], dtype=float))
                      for band, row in self.bands.items()}
        self.pump_codes = {int(code): float(scale) for code, scale in self.pump_codes.items()}
        if self.vpreset_high is None:
            self.vpreset_high = self.vpreset
        self._curves = {}
        self.check()

    def check(self):
        for name in ("acq_branch_r", "acq_branch_c"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"the fit's {name} is {value!r}, not zero or a positive number")
        if (self.acq_branch_r > 0) != (self.acq_branch_c > 0):
            raise ModelError("the acquisition branch needs both its resistor and its capacitor, or neither")
        if not (isinstance(self.lock_charge, (int, float)) and math.isfinite(self.lock_charge)):
            raise ModelError(f"the fit's lock_charge is {self.lock_charge!r}, not a number")
        for name in ("f_ref", "r", "c1", "c2", "t_rst", "delta_t", "w_lock", "vdd") + (
                ("window_period",) if self.window_period is not None else ()):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"the fit's {name} is {value!r}, not a positive number")
        if self.delta_t <= self.t_rst:
            raise ModelError("the window is no wider than the reset delay")
        if not self.bands:
            raise ModelError("the fit holds no oscillator row")
        for band, (voltages, frequencies) in self.bands.items():
            if not 0 <= band <= 15:
                raise ModelError(f"band {band} is outside 0 to 15")
            if voltages.size < 2 or voltages.shape != frequencies.shape:
                raise ModelError(f"band {band} needs at least two voltage and frequency pairs")
            if np.any(np.diff(voltages) <= 0) or np.any(np.diff(frequencies) <= 0) or np.any(frequencies <= 0):
                raise ModelError(f"band {band}: the frequency must rise with the control voltage")
        pump = [np.asarray(values, dtype=float) for values in (self.pump_vctrl, self.pump_up, self.pump_dn)]
        if pump[0].size < 2 or any(values.shape != pump[0].shape for values in pump):
            raise ModelError("the pump needs currents at two or more control voltages")
        if np.any(np.diff(pump[0]) <= 0) or np.any(pump[1] <= 0) or np.any(pump[2] <= 0):
            raise ModelError("the pump table must rise in voltage and hold positive currents")

    # oscillator
    def _full_rows(self):
        low, high = 0.15, self.vdd - 0.15
        return sorted(band for band, (voltages, _) in self.bands.items()
                      if voltages[0] <= low + 1e-3 and voltages[-1] >= high - 1e-3)

    def curve(self, band):
        """The band's frequency on a 1 mV grid over 0 to vdd, built once."""
        if band in self._curves:
            return self._curves[band]
        if not 0 <= band <= 15:
            raise ModelError(f"band {band} is outside 0 to 15")
        grid = np.arange(0.0, self.vdd + GRID_STEP / 2, GRID_STEP)
        full = self._full_rows()
        if band in full or (band in self.bands and len(full) < 2):
            frequency = _extended(self.bands[band], grid)
        else:
            if len(full) < 2:
                raise ModelError(f"band {band} has no row, and fewer than two rows cover the window")
            below = [code for code in full if code < band]
            above = [code for code in full if code > band]
            low = below[-1] if below and above else (full[-2] if below else full[0])
            high = above[0] if below and above else (full[-1] if below else full[1])
            periods = [1 / _extended(self.bands[code], grid) for code in (low, high)]
            period = periods[0] + (band - low) / (high - low) * (periods[1] - periods[0])
            frequency = 1 / period
            if band in self.bands:
                # a local row corrects the interpolated curve by its own measured ratio
                voltages, measured = self.bands[band]
                ratio = measured / np.interp(voltages, grid, frequency)
                frequency = frequency * np.interp(grid, voltages, ratio)
        self._curves[band] = (grid, frequency)
        return grid, frequency

    def frequency(self, band, vctrl):
        grid, frequency = self.curve(band)
        return np.interp(vctrl, grid, frequency)

    def gain(self, band, vctrl, step=1e-3):
        """Oscillator gain in Hz/V, a centred difference over step."""
        return float((self.frequency(band, vctrl + step) - self.frequency(band, vctrl - step)) / (2 * step))

    def lock_vctrl(self, band, target):
        """Control voltage at which the band runs at target (Hz), or None outside the window."""
        grid, frequency = self.curve(band)
        low, high = 0.15, self.vdd - 0.15
        if not self.frequency(band, low) <= target <= self.frequency(band, high):
            return None
        return float(np.interp(target, frequency, grid))

    def lock_band(self, target):
        """Band and control voltage for target, the band whose lock point lies nearest mid-window."""
        middle = self.vdd / 2
        found = [(abs(v - middle), band, v) for band in range(16)
                 if (v := self.lock_vctrl(band, target)) is not None]
        if not found:
            raise ModelError(f"no band reaches {target / 1e9:.4f} GHz inside the window")
        _, band, vctrl = min(found)
        return band, vctrl

    # pump
    def pump_scale(self, code=None):
        if code is None or code == self.pump_code:
            return 1.0
        if code in self.pump_codes:
            return self.pump_codes[code]
        raise ModelError(f"pump code {code} was not measured")

    def pump(self, vctrl, code=None):
        """Tracking pump up and down currents (A, both positive) at vctrl and a code."""
        scale = self.pump_scale(code)
        up = np.interp(vctrl, self.pump_vctrl, self.pump_up)
        dn = np.interp(vctrl, self.pump_vctrl, self.pump_dn)
        return scale * float(up), scale * float(dn)

    def clip_point(self, band=None, vctrl=None):
        """Clip point in phase error (s): a tracking pulse is e + t_rst wide and the window cuts it at delta_t.

        The window's chain is a replica of the ring, so its part of the window follows the oscillator
        period from the point where delta_t was measured (window_period) to the given band and vctrl.
        """
        clip = self.delta_t - self.t_rst
        if band is None or self.window_period is None:
            return clip
        return clip / (self.window_period * float(self.frequency(band, vctrl)))

    def window(self, band, vctrl):
        """Window width Δt at a band and control voltage."""
        return self.t_rst + self.clip_point(band, vctrl)

    # exchange with a child process
    def to_json(self):
        data = asdict(self)
        data["bands"] = {str(band): [row[0].tolist(), row[1].tolist()] for band, row in self.bands.items()}
        data["pump_codes"] = {str(code): scale for code, scale in self.pump_codes.items()}
        data.pop("_curves", None)
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"the fit is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ModelError("the fit is not a JSON object")
        unknown = set(data) - set(cls.__dataclass_fields__)
        if unknown:
            raise ModelError(f"the fit holds unknown fields {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ModelError(f"the fit is incomplete: {error}") from None


def _extended(row, grid):
    """A tuning row on a grid, extended linearly past its ends."""
    voltages, frequencies = row
    frequency = np.interp(grid, voltages, frequencies)
    low = grid < voltages[0]
    high = grid > voltages[-1]
    frequency[low] = frequencies[0] + (grid[low] - voltages[0]) * (frequencies[1] - frequencies[0]) / (
        voltages[1] - voltages[0])
    frequency[high] = frequencies[-1] + (grid[high] - voltages[-1]) * (frequencies[-1] - frequencies[-2]) / (
        voltages[-1] - voltages[-2])
    return np.maximum(frequency, 1e6)


class Filter:
    """R from vctrl to C1, C2 from vctrl to ground, driven by a constant current between events.

    The total charge rises linearly and the voltage across R relaxes with tau = R C1 C2 / (C1 + C2), so
    the response to a constant current is exact in closed form.
    """

    def __init__(self, r, c1, c2):
        self.r, self.c1, self.c2 = r, c1, c2
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total

    def split(self, vctrl, vc1):
        return (self.c1 * vc1 + self.c2 * vctrl) / self.total, vctrl - vc1

    def join(self, mean, across):
        return mean + across * self.c1 / self.total, mean - across * self.c2 / self.total

    def step(self, vctrl, vc1, current, span):
        mean, across = self.split(vctrl, vc1)
        final = current * self.r * self.c1 / self.total
        across = final + (across - final) * math.exp(-span / self.tau)
        return self.join(mean + current * span / self.total, across)

    def vctrl_at(self, vctrl, vc1, current, span):
        """vctrl a span after the start of a constant current."""
        mean, across = self.split(vctrl, vc1)
        final = current * self.r * self.c1 / self.total
        return (mean + current * span / self.total
                + (final + (across - final) * math.exp(-span / self.tau)) * self.c1 / self.total)

    def area(self, vctrl, vc1, current, span):
        """Integral of vctrl over a span of constant current."""
        mean, across = self.split(vctrl, vc1)
        final = current * self.r * self.c1 / self.total
        relaxed = final * span + (across - final) * self.tau * -math.expm1(-span / self.tau)
        return mean * span + current * span * span / (2 * self.total) + relaxed * self.c1 / self.total


class BranchFilter:
    """The filter with the acquisition branch connected: R3 and C3 from vctrl to ground beside R and C1.

    The state is vctrl, the C1 node and the C3 node. Its matrix has one zero eigenvalue, the total charge,
    and two real decays, so a constant current has a closed form in its eigenvectors.
    """

    def __init__(self, r, c1, c2, r3, c3):
        self.r, self.c1, self.c2, self.r3, self.c3 = r, c1, c2, r3, c3
        matrix = np.array([[-(1 / r + 1 / r3) / c2, 1 / (r * c2), 1 / (r3 * c2)],
                           [1 / (r * c1), -1 / (r * c1), 0.0],
                           [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])
        rates, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates.real)):
            raise ModelError("the acquisition filter has complex eigenvalues")
        rates = rates.real
        rates[np.argmin(np.abs(rates))] = 0.0
        self.rates = rates
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = self.inverse @ np.array([1 / c2, 0.0, 0.0])

    def _integrals(self, span):
        first = np.array([span if rate == 0 else math.expm1(rate * span) / rate for rate in self.rates])
        second = np.array([span * span / 2 if rate == 0 else (value - span) / rate
                           for rate, value in zip(self.rates, first)])
        return first, second

    def step(self, state, current, span):
        """vctrl, the C1 node and the C3 node a span after the start of a constant current."""
        modes = self.inverse @ np.asarray(state, dtype=float)
        first, _ = self._integrals(span)
        return tuple(float(value) for value in
                     self.vectors @ (np.exp(self.rates * span) * modes + first * self.drive * current))

    def vctrl_at(self, state, current, span):
        return self.step(state, current, span)[0]

    def area(self, state, current, span):
        """Integral of vctrl over a span of constant current."""
        modes = self.inverse @ np.asarray(state, dtype=float)
        first, second = self._integrals(span)
        return float(self.vectors[0] @ (first * modes + second * self.drive * current))


class Loop:
    """The loop edge by edge: reference and divider edges, the tri-state PFD with its window, the pumps,
    the filter and the oscillator.

    reference is an iterable of reference rising-edge times; when it ends the reference has stopped.
    phase is the oscillator phase (cycles) already counted into the first divider period of ratio.
    """

    def __init__(self, fit, vctrl, vc1, band, reference, ratio=24, phase=0.0, time=0.0):
        self.fit = fit
        self.filter = Filter(fit.r, fit.c1, fit.c2)
        self.branch = (BranchFilter(fit.r, fit.c1, fit.c2, fit.acq_branch_r * fit.r, fit.acq_branch_c * fit.c1)
                       if fit.acq_branch_r else None)
        self.vctrl, self.vc1 = float(vctrl), float(vc1)
        self.vc3 = float(vc1)
        self.band = int(band)
        self.reference = iter(reference)
        self.time = float(time)
        self.ratio = int(ratio)
        self.period_count = int(ratio)
        self.phase = float(phase)
        self.total_phase = float(phase)
        self.preset = self.preset_high = self.acq = self.trk = False
        self.code = None
        self.up = self.dn = False
        self.up_start = self.dn_start = None
        self.window_end = None
        self.window_width = fit.delta_t
        self.reset_at = None
        self.flags = (False, False, None)
        self.last_error = None
        self.charge = 0.0
        self.pending = []
        self._curve_band = None
        self.next_reference = self._pull_reference()

    def _pull_reference(self):
        try:
            edge = float(next(self.reference))
        except StopIteration:
            return math.inf
        if edge < self.time:
            raise ModelError(f"reference edge at {edge:g} s lies before the model time {self.time:g} s")
        return edge

    def set_controls(self, band=None, ratio=None, preset=None, preset_high=None, acq=None, trk=None, code=None):
        """Apply the logic's outputs from now on. A new ratio counts from the next divider period."""
        if band is not None:
            self.band = int(band)
        if ratio is not None:
            self.ratio = int(ratio)
        if preset is not None:
            self.preset = bool(preset)
        if preset_high is not None:
            self.preset_high = bool(preset_high)
        if acq is not None:
            self.acq = bool(acq)
        if trk is not None:
            self.trk = bool(trk)
        if code is not None:
            self.code = int(code)
        if self.preset:
            self._hold_preset()

    def kick(self, cycles):
        """Add a phase step to the oscillator (noise input)."""
        self.phase += cycles
        self.total_phase += cycles

    def inject(self, charge):
        """Add a charge to the control node (noise input)."""
        self.vctrl += charge / self.fit.c2

    def _hold_preset(self):
        level = self.fit.vpreset_high if self.preset_high else self.fit.vpreset
        self.vctrl = self.vc1 = self.vc3 = level

    # pumps
    def current(self):
        """Net current into vctrl for the present PFD and pump state."""
        if self.preset:
            return 0.0
        current = self.fit.leakage
        if not (self.acq or self.trk) or not (self.up or self.dn):
            return current
        up, dn = self.fit.pump(self.vctrl, self.code)
        window = self.window_end is not None and self.time < self.window_end
        if self.trk and window:
            current += up * self.up - dn * self.dn
        if self.acq:
            current += self.fit.acq_ratio * (up * self.up - dn * self.dn)
        return current

    # filter, with the acquisition branch while the acquisition pump is on
    def _filter_step(self, current, span):
        if self.acq and self.branch is not None:
            return self.branch.step((self.vctrl, self.vc1, self.vc3), current, span)
        return self.filter.step(self.vctrl, self.vc1, current, span) + (self.vc3,)

    def _filter_area(self, current, span):
        if self.acq and self.branch is not None:
            return self.branch.area((self.vctrl, self.vc1, self.vc3), current, span)
        return self.filter.area(self.vctrl, self.vc1, current, span)

    def _filter_vctrl_at(self, current, span):
        if self.acq and self.branch is not None:
            return self.branch.vctrl_at((self.vctrl, self.vc1, self.vc3), current, span)
        return self.filter.vctrl_at(self.vctrl, self.vc1, current, span)

    # oscillator and filter over one span of constant current
    def _rate(self, vctrl):
        """Frequency and its slope at vctrl, from the band's 1 mV grid (piecewise linear)."""
        if self._curve_band != self.band:
            grid, frequency = self.fit.curve(self.band)
            self._curve = frequency.tolist()
            self._curve_band = self.band
        curve = self._curve
        position = min(max(vctrl / GRID_STEP, 0.0), len(curve) - 1.000001)
        index = int(position)
        slope = curve[index + 1] - curve[index]
        return curve[index] + slope * (position - index), slope / GRID_STEP

    def _phase_over(self, current, span):
        """Oscillator periods gained over span, the frequency linear in vctrl about the span's start."""
        frequency, slope = self._rate(self.vctrl)
        if self.preset:
            return frequency * span
        return frequency * span + slope * (self._filter_area(current, span) - self.vctrl * span)

    def _pieces(self, current, span):
        """Split a span so that vctrl moves at most 2 mV in each piece."""
        if self.preset or span <= 0:
            return [span]
        end = self._filter_step(current, span)[0]
        count = min(400, max(1, math.ceil(abs(end - self.vctrl) / 2e-3)))
        return [span / count] * count

    def _advance(self, span, current):
        gained = self._phase_over(current, span)
        self.phase += gained
        self.total_phase += gained
        if not self.preset:
            self.vctrl, self.vc1, self.vc3 = self._filter_step(current, span)
            self.charge += current * span
        self.time += span

    def _boundary(self, current, span):
        """Time into span at which the divider count completes, or None."""
        remaining = self.period_count - self.phase
        if self._phase_over(current, span) < remaining:
            return None
        frequency, slope = self._rate(self.vctrl)
        guess = min(span, remaining / frequency)
        for _ in range(20):
            error = self._phase_over(current, guess) - remaining
            if self.preset:
                rate = frequency
            else:
                rate = frequency + slope * (self._filter_vctrl_at(current, guess) - self.vctrl)
            correction = error / rate
            guess = min(max(guess - correction, 0.0), span)
            if abs(correction) < 1e-17:
                break
        return guess

    def _events(self):
        times = [(self.next_reference, "ref")]
        if self.pending:
            times.append((self.pending[0], "div"))
        if self.reset_at is not None:
            times.append((self.reset_at, "reset"))
        if self.window_end is not None and self.window_end > self.time and (self.up or self.dn):
            times.append((self.window_end, "window"))
        return min(times)

    def next_edge(self):
        """Advance to the next rising edge of either clock and return ("ref" | "div", time)."""
        for _ in range(100000):
            when, kind = self._events()
            if not math.isfinite(when):
                raise ModelError("the reference has stopped and no divider edge is due")
            current = self.current()
            counted = False
            for piece in self._pieces(current, when - self.time):
                boundary = self._boundary(current, piece)
                if boundary is not None and self.time + boundary < when:
                    self._advance(boundary, current)
                    self.phase -= self.period_count
                    self.period_count = self.ratio
                    heapq.heappush(self.pending, self.time + self.fit.divider_delay)
                    counted = True
                    break
                self._advance(piece, current)
            if counted:
                continue
            self.time = when
            if kind == "ref":
                self.next_reference = self._pull_reference()
                self._edge("up")
                return "ref", when
            if kind == "div":
                heapq.heappop(self.pending)
                self._edge("dn")
                return "div", when
            if kind == "reset":
                self._reset()
            # the window end needs no action beyond the change of current
        raise ModelError("the model found no clock edge in 100000 events")

    # phase detector
    def _edge(self, side):
        if self.reset_at is not None:
            return
        if side == "up" and not self.up:
            self.up, self.up_start = True, self.time
        elif side == "dn" and not self.dn:
            self.dn, self.dn_start = True, self.time
        else:
            return
        if self.up != self.dn:
            self.window_width = self.fit.window(self.band, self.vctrl)
            self.window_end = self.time + self.window_width
        else:
            self.reset_at = self.time + self.fit.t_rst

    def _reset(self):
        error = self.dn_start - self.up_start
        width = self.reset_at - min(self.up_start, self.dn_start)
        self.flags = (width > self.window_width, abs(error) <= self.fit.w_lock, self.time)
        self.last_error = error

        # short-pulse charge of the tracking pump, left out where the window ended both pulses
        # The DC currents have already given (up - dn) over the time both pulses were on, so only the
        # rest of the pair's measured charge is added.
        if self.trk and not self.preset and not self.flags[0] and self.fit.lock_charge:
            up, dn = self.fit.pump(self.vctrl, self.code)
            both = self.reset_at - max(self.up_start, self.dn_start)
            self.inject(self.fit.lock_charge - (up - dn) * both)
        self.up = self.dn = False
        self.reset_at = None
        self.window_end = None


HANDOVER_HALF = 32
HANDOVER_CYCLES = 64


def handover_pulse(cycle):
    """Whether the sequencer pulses the acquisition pump on a cycle of its hand-over, counted from 0 at
    the first cycle after acquisition: every second cycle, then every fourth, then never."""
    if cycle < HANDOVER_HALF:
        return cycle % 2 == 1
    return cycle < HANDOVER_CYCLES and cycle % 4 == 3


class LockDetect:
    """The integer-mode lock flag and the acquisition pump's enable as the logic clocks them.

    Each reference edge takes the PFD result of the cycle two edges back, because near and clip pass
    two falling-edge flops. Sixteen near results in a row set lock on the edge that sees the
    sixteenth, and the sequencer's output register drops acq_en one edge later, with lock on its
    pin. acq_en then pulses on the hand-over's cycles, unless the lock count was preloaded. For the
    first 128 cycles in lock only a clip counts as a miss, then any cycle out of near does, and four
    misses in the last sixteen cycles clear lock.
    """

    RUN = 16
    SETTLE = 128
    WINDOW = 16
    MISSES = 4

    def __init__(self, preload=0):
        self.run = int(preload)
        self.lock = False
        self.acq = True
        self.settle = 0
        self.misses = []
        self.flag_edge = None
        self.acq_off_edge = None
        self.edges = 0
        self.skip_handover = bool(preload)
        self.handover = HANDOVER_CYCLES

    def edge(self, result):
        """One rising reference edge; result is (clip, near) of the cycle two edges back, or None before
        the first. Returns acq_en after the edge."""
        lock_before = self.lock
        if result is not None:
            clip, near = bool(result[0]), bool(result[1])
            done = near and self.run == self.RUN - 1
            if not near:
                self.run = 0
            elif self.run != self.RUN - 1:
                self.run += 1
            settling = self.settle != self.SETTLE
            missed = clip if self.lock and settling else not near
            self.misses = (self.misses + [missed])[-self.WINDOW:]
            if self.lock and settling:
                self.settle += 1
            if not self.lock and done:
                self.lock = True
            elif self.lock and sum(self.misses) >= self.MISSES:
                self.lock = False
        if not self.lock:
            self.settle = 0

        # the sequencer registers acq_en and lock from the detector's flag before this edge
        if not lock_before:
            self.acq = True
            self.handover = 0
        else:
            self.acq = not self.skip_handover and handover_pulse(self.handover)
            self.handover = min(self.handover + 1, HANDOVER_CYCLES)
        if lock_before and self.flag_edge is None:
            self.flag_edge = self.edges
        if not self.acq and self.acq_off_edge is None:
            self.acq_off_edge = self.edges
        self.edges += 1
        return self.acq


class Mash111:
    """MASH 1-1-1 as the logic builds it: registered residues between the stages, so y lags the textbook
    cascade by two cycles, and an LSB dither from the LFSR x^23 + x^18 + 1."""

    def __init__(self, ni, frac, dither=False):
        if not 0 <= frac < 65536:
            raise ModelError(f"the fraction {frac} is outside 16 bits")
        self.ni, self.frac, self.dither_en = int(ni), int(frac), bool(dither)
        self.acc = [0, 0, 0]
        self.carry = [[0, 0], [0, 0], [0, 0]]
        self.y = 0
        self.lfsr = 1

    def step(self):
        """One div_clk edge; returns the ratio in force before the edge, as the register's output."""
        ratio = self.ni + self.y
        dither = self.lfsr & 1 if self.dither_en else 0
        sum1 = self.acc[0] + self.frac + dither
        sum2 = self.acc[1] + self.acc[0]
        sum3 = self.acc[2] + self.acc[1]
        c1, c2, c3 = self.carry
        top3 = sum3 >> 16
        y_next = c1[1] + c2[0] - c2[1] + top3 - 2 * c3[0] + c3[1]
        self.acc = [sum1 & 0xFFFF, sum2 & 0xFFFF, sum3 & 0xFFFF]
        self.carry = [[sum1 >> 16, c1[0]], [sum2 >> 16, c2[0]], [top3, c3[0]]]
        self.y = y_next
        if self.dither_en:
            self.lfsr = ((self.lfsr << 1) | (((self.lfsr >> 22) ^ (self.lfsr >> 17)) & 1)) & 0x7FFFFF
        return ratio

    def ratios(self, count):
        return np.array([self.step() for _ in range(count)], dtype=int)


def mash_error(ratios, ni, frac):
    """Divider phase error of a ratio sequence, in oscillator periods: the running sum of ratio - N."""
    steps = np.asarray(ratios, dtype=float) - (ni + frac / 65536)
    error = np.cumsum(steps)
    return error - error.mean()


def clip_gain(errors, c):
    """Detector gain when the modulator's phase error (periods) is clipped at c periods: P(|x| < c)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ModelError("no modulator error to clip")
    return float(np.mean(np.abs(errors) < c))


def folded_floor(errors, c, lags=16):
    """Low-frequency floor (periods squared a reference cycle, two-sided) of the error clipped at c periods.

    Clipping leaves clip(x), whose spectrum near zero frequency is no longer shaped. The floor is the
    sum of its autocovariance over +-lags cycles.
    """
    clipped = np.clip(np.asarray(errors, dtype=float), -c, c)
    if clipped.size < 64 * lags:
        raise ModelError("too few samples for the folded floor")
    clipped = clipped - clipped.mean()
    count = clipped.size
    floor = float(np.dot(clipped, clipped)) / count
    for lag in range(1, lags + 1):
        floor += 2 * float(np.dot(clipped[:-lag], clipped[lag:])) / count
    return floor


def iid_mash_error(count, seed=1):
    """Second difference of uniform i.i.d. residues, in periods: the busy modulator's phase error."""
    residue = np.random.default_rng(seed).uniform(-0.5, 0.5, count + 2)
    return residue[2:] - 2 * residue[1:-1] + residue[:-2]


def cycles(fit, band, vctrl, count, ni, frac=0, dither=True, ratios=None, code=None, acq=False, trk=True,
           start_error=0.0, noise=None, seed=1, acq_until=None, lock=None):
    """Run the loop for count reference cycles in one mode, with the modulator's ratio on each divider edge.

    start_error is the first divider edge's delay after the first reference edge (s, positive when the
    reference leads). noise may hold "reference" (s rms on each reference edge), "oscillator" (periods rms
    of phase added each cycle) and "charge" (C rms into the filter each cycle), drawn from seed.
    The acquisition pump, when on, goes off at the first reference edge at or after acq_until (s from the
    first reference edge) and then pulses on the sequencer's hand-over cycles. With lock, a LockDetect,
    the acquisition pump follows the logic's lock flag instead. Returns per cycle the phase error (s), vctrl at the reference edge and the output phase
    (periods) against the ideal N.F at the reference edge.
    """
    t_ref = 1 / fit.f_ref
    noise = noise or {}
    generator = np.random.default_rng(seed)
    if ratios is None:
        modulator = Mash111(ni, frac, dither)
        ratios = modulator.ratios(count + 4) if frac or dither else np.full(count + 4, ni)
    ratios = np.asarray(ratios, dtype=int)
    if ratios.size < count + 2:
        raise ModelError("the ratio sequence is shorter than the run")

    # The oscillator starts a divider period at time zero, and the reference is placed start_error ahead.
    f_start = float(fit.frequency(band, vctrl))
    first = ratios[0] / f_start + fit.divider_delay - start_error
    if first < 0:
        raise ModelError(f"a start error of {start_error:g} s is longer than the first divider period")
    jitter = generator.normal(0.0, noise.get("reference", 0.0), count + 2)
    edges = np.maximum(first + t_ref * np.arange(count + 2) + jitter, 0.0)
    phase = 0.0
    loop = Loop(fit, vctrl, vctrl, band, iter(edges), ratio=ratios[1], phase=phase)
    loop.period_count = int(ratios[0])
    loop.set_controls(acq=acq, trk=trk, code=code)
    nominal = ni + frac / 65536

    errors = np.full(count, np.nan)
    voltages = np.zeros(count)
    clips = np.zeros(count, dtype=bool)
    output = np.zeros(count)
    reference_index = divider_index = 0
    refs, divs = [], []
    results, seen = [], None
    handover = None
    for _ in range(4 * count + 16):
        kind, when = loop.next_edge()
        if kind == "ref":
            if handover is not None:
                loop.set_controls(acq=handover_pulse(handover))
                handover += 1
            elif acq_until is not None and loop.acq and when - edges[0] >= acq_until - 1e-15:
                loop.set_controls(acq=False)
                handover = 1
            if lock is not None:
                if loop.flags[2] is not None and loop.flags[2] != seen:
                    seen = loop.flags[2]
                    results.append(loop.flags[:2])
                back = reference_index - 2
                acquiring = lock.edge(results[back] if 0 <= back < len(results) else None)
                if acquiring != loop.acq:
                    loop.set_controls(acq=acquiring)
            if reference_index < count:
                voltages[reference_index] = loop.vctrl
                output[reference_index] = loop.total_phase - phase - nominal * fit.f_ref * when
            refs.append(when)
            reference_index += 1
            if noise.get("oscillator"):
                loop.kick(generator.normal(0.0, noise["oscillator"]))
            if noise.get("charge"):
                loop.inject(generator.normal(0.0, noise["charge"]))
        else:
            divs.append(when)
            divider_index += 1
            if divider_index + 1 < ratios.size:
                loop.set_controls(ratio=ratios[divider_index + 1])
        if reference_index >= count and len(divs) >= count:
            break
        if len(divs) > len(refs) + 8 or len(refs) > len(divs) + 8:
            raise ModelError("the loop lost lock: the reference and divider edges differ by eight")
    pairs = min(count, len(refs), len(divs))
    errors[:pairs] = np.asarray(divs[:pairs]) - np.asarray(refs[:pairs])
    return {"errors": errors, "vctrl": voltages, "output": output, "loop": loop}


def agreement_pct(model_errors, run_errors, step):
    """Largest difference between the model's and a run's phase error, cycle by cycle, in percent of the step.

    Both lists start at the first reference edge of the step. A loop gain off by a factor of two moves
    the settling of a phase step by about a third of the step within the first ten cycles.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    run_errors = np.asarray(run_errors, dtype=float)
    if model_errors.ndim != 1 or run_errors.ndim != 1 or min(model_errors.size, run_errors.size) < 8:
        raise ModelError("the agreement needs at least eight cycles of both")
    count = min(model_errors.size, run_errors.size)
    difference = np.abs(model_errors[:count] - run_errors[:count])
    if not np.all(np.isfinite(difference)):
        raise ModelError("a phase error of the agreement is not finite")
    if step == 0:
        raise ModelError("the agreement needs a phase step")
    return float(100 * np.max(difference) / abs(step))


# linear analysis of the tracking loop
@dataclass
class Linear:
    frequencies: np.ndarray
    open_loop: np.ndarray
    closed_loop: np.ndarray
    bandwidth_hz: float
    crossover_hz: float
    phase_margin_deg: float
    gain: float
    kvco: float
    current: float


def linear(fit, band, vctrl, ratio, code=None, gain=1.0, points=4000, acquisition=None):
    """Open and closed-loop transfer of the tracking loop at a lock point.

    The detector's mean current per second of phase error is g I_trk / T_ref, the filter is R-C1-C2, the
    oscillator integrates K_vco, and the sampling and divider delays appear as exp(-s (T_ref/2 + d)).
    ratio may be fractional (the mean division ratio).

    gain counts the pump current in tracking currents. A detector gain never exceeds 1, so a larger gain
    holds the acquisition pump, and the acquisition branch then joins the filter unless acquisition says
    otherwise.
    """
    t_ref = 1 / fit.f_ref
    up, dn = fit.pump(vctrl, code)
    # In integer mode a pump mismatch parks the loop where only the weaker pump's pulse moves with the
    # error, so that pump sets the gain. The modulator's error spreads over both signs, so both count.
    integer = abs(ratio - round(ratio)) < 1e-9
    current = gain * (min(up, dn) if integer else (up + dn) / 2)
    kvco = fit.gain(band, vctrl)
    if kvco <= 0:
        raise ModelError("the oscillator gain is not positive at the lock point")
    frequencies = np.logspace(4, math.log10(fit.f_ref / 2), points)
    s = 2j * np.pi * frequencies
    tau = fit.r * fit.c1 * fit.c2 / (fit.c1 + fit.c2)
    impedance = (1 + s * fit.r * fit.c1) / (s * (fit.c1 + fit.c2) * (1 + s * tau))
    if (gain > 1 if acquisition is None else acquisition) and fit.acq_branch_r:
        branch = fit.acq_branch_r * fit.r + 1 / (s * fit.acq_branch_c * fit.c1)
        impedance = 1 / (1 / impedance + 1 / branch)
    delay = np.exp(-s * (t_ref / 2 + fit.divider_delay))
    open_loop = current * impedance * kvco / (ratio * s) * delay
    closed = open_loop / (1 + open_loop)
    magnitude = np.abs(closed)
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    peak = int(np.argmax(magnitude))
    below = below[below > peak]
    if below.size == 0:
        raise ModelError("the closed loop does not fall 3 dB below the sweep's top")
    index = below[0]
    bandwidth = _cross(frequencies, magnitude, index, 1 / math.sqrt(2))
    loop_gain = np.abs(open_loop)
    falls = np.nonzero(loop_gain < 1)[0]
    if falls.size == 0 or falls[0] == 0:
        raise ModelError("the open loop does not cross unity inside the sweep")
    crossover = _cross(frequencies, loop_gain, falls[0], 1.0)
    angle = np.unwrap(np.angle(open_loop))
    margin = 180 + math.degrees(float(np.interp(math.log(crossover), np.log(frequencies), angle)))
    return Linear(frequencies, open_loop, closed, bandwidth, crossover, margin, gain, kvco, current)


def _cross(frequencies, values, index, level):
    """Log-interpolated frequency at which values pass level between index - 1 and index."""
    f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
    v0, v1 = values[index - 1], values[index]
    return math.exp(f0 + (level - v0) * (f1 - f0) / (v1 - v0))


# spurs from the output phase
def spur_frequencies(fraction, length, harmonics=8):
    """Fractional spur frequencies (cycles per reference cycle, 0 to 0.5) that a run of length resolves."""
    found = set()
    for harmonic in range(1, harmonics + 1):
        frequency = (harmonic * fraction) % 1.0
        frequency = min(frequency, 1.0 - frequency)
        if frequency * length >= 2:
            found.add(round(frequency * length) / length)
    return sorted(found)


def spur_dbc(output, frequencies):
    """Largest spur (dBc, frequency) among frequencies, from the output phase (periods) once per reference cycle.

    A phase tone of beta radians peak makes two sidebands of beta/2 each against the carrier, so a spur is
    20 log10(beta / 2). The phase is detrended and Hann-windowed, and each frequency takes the largest of
    its bin and the two beside it.
    """
    phase = np.asarray(output, dtype=float)
    if phase.ndim != 1 or phase.size < 64:
        raise ModelError("the output phase needs at least 64 cycles")
    if not np.all(np.isfinite(phase)):
        raise ModelError("the output phase holds a non-finite value")
    if not frequencies:
        raise ModelError("no spur frequency to look at")
    index = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(phase.size)
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum() * 2 * math.pi
    worst = None
    for frequency in frequencies:
        center = int(round(frequency * phase.size))
        if not 1 <= center < amplitude.size:
            raise ModelError(f"the spur at {frequency:g} of the reference lies outside the spectrum")
        beta = float(np.max(amplitude[center - 1:center + 2]))
        level = 20 * math.log10(max(beta, 1e-15) / 2)
        if worst is None or level > worst[0]:
            worst = (level, frequency)
    return worst
