"""Loop-gain calibration"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

# constants shared with rtl/gain_calibration.sv and rtl/gain_code.sv
WINDOW = 256
BASE = 6
REFERENCE_CODE = 5
GAIN_Q16 = 15
CODES = 16
F_REF = 250e6


class CalibrationError(ValueError):
    pass


def choose_code(count_low, count_high, base=BASE, gain_q16=GAIN_Q16):
    """The code that rtl/gain_code.sv chooses from the two counts, by the same integer steps."""
    for value in (count_low, count_high):
        if not isinstance(value, (int, np.integer)) or not 0 <= value < 2048:
            raise CalibrationError(f"a count must be an integer from 0 to 2047, not {value!r}")
    rise = int(count_high) - int(count_low)
    if rise <= 0:
        return CODES - 1
    total = rise * 16 * (2 * base + 1)
    goal = int(count_low) * 2 * gain_q16
    code = 0
    while code < CODES - 1 and total < goal:
        code += 1
        total += 32 * rise
    return code


def pump_scale(code, base=BASE, reference=REFERENCE_CODE):
    """Pump current at a code over the current at the reference code."""
    if not 0 <= code < CODES:
        raise CalibrationError(f"no pump code {code}")
    return (base + code) / (base + reference)


def count(f_vco, ni, window=WINDOW, f_ref=F_REF):
    """Divider edges in a window of reference cycles, with the ratio held at NI, rounded down."""
    if f_vco <= 0 or ni <= 0:
        raise CalibrationError(f"no count for {f_vco} Hz at ratio {ni}")
    return min(2047, int(math.floor(window * f_vco / (ni * f_ref))))


def code_for(f_low, f_high, ni):
    """The code the calibration chooses for a band that runs at f_low at vpreset and f_high at vpreset_high.

    The hardware counts may each differ from these by one edge, which can move the code by one step."""
    return choose_code(count(f_low, ni), count(f_high, ni))


# third-order loop

@dataclass(frozen=True)
class Loop:
    i_cp: float        # tracking pump current, A
    kvco: float        # Hz/V at the lock point
    n: float           # division ratio
    r: float
    c1: float
    c2: float
    gain: float = 1.0  # detector gain from clipping
    delay: float = 0.5 / F_REF


def open_loop(loop, f):
    """Open-loop transfer of the tracking loop at frequencies f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    impedance = (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r * series))
    return loop.gain * loop.i_cp * loop.kvco * impedance / (s * loop.n) * np.exp(-s * loop.delay)


def figures(loop, low=1e4, high=1e9, points=4000):
    """Closed-loop -3 dB bandwidth, crossover and phase margin of the loop."""
    f = np.logspace(math.log10(low), math.log10(high), points)
    gain = open_loop(loop, f)
    closed = np.abs(gain / (1 + gain))
    magnitude = np.abs(gain)

    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossing) != 1:
        raise CalibrationError(f"the open loop crosses unity {len(crossing)} times")
    k = crossing[0]
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossover = f[k] * (f[k + 1] / f[k]) ** fraction
    phase = np.angle(open_loop(loop, crossover), deg=True)
    margin = 180 + phase if phase < 0 else phase - 180

    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    below = below[f[below] > crossover / 10]
    if len(below) == 0:
        raise CalibrationError("the closed loop does not fall 3 dB in the range")
    k = below[0]
    bandwidth = f[k - 1] + (f[k] - f[k - 1]) * (closed[k - 1] - 1 / math.sqrt(2)) / (closed[k - 1] - closed[k])
    return {"bw_mhz": bandwidth / 1e6, "crossover_mhz": crossover / 1e6, "pm_deg": float(margin)}


def clip_gain(c, samples=400000, seed=1):
    """Detector gain P(|x| < c) for the second difference x of a uniform error, in oscillator periods."""
    error = np.random.default_rng(seed).random(samples + 2)
    x = error[2:] - 2 * error[1:-1] + error[:-2]
    return float(np.mean(np.abs(x) < c))


# corner data for the design arithmetic

@dataclass(frozen=True)
class Corner:
    name: str
    table: dict          # band -> (vctrl array, frequency array)
    i_trk: float         # tracking current at the reference code, A
    vpreset: float
    step: float          # vpreset_high - vpreset, V
    rscale: float
    cscale: float
    clip: float          # clip point over T_vco


def read_table(path):
    """The oscillator bench's table: band -> (vctrl, f in Hz), sorted by vctrl."""
    rows = {}
    try:
        with open(path, newline="") as stream:
            for row in csv.DictReader(stream):
                band = int(row["band"])
                rows.setdefault(band, []).append((float(row["vctrl_v"]), float(row["f_ghz"]) * 1e9))
    except (OSError, KeyError, ValueError) as error:
        raise CalibrationError(f"cannot read the oscillator table {path}: {error}") from None
    if sorted(rows) != list(range(16)):
        raise CalibrationError(f"{path} does not hold all 16 bands")
    return {band: tuple(np.array(column) for column in zip(*sorted(points))) for band, points in rows.items()}


class Tuning:
    """Every band's tuning curve, from the shape of the band with the most points scaled to each band."""

    def __init__(self, table):
        full = max(table, key=lambda band: len(table[band][0]))
        voltages, frequencies = table[full]
        if len(voltages) < 5:
            raise CalibrationError("no band of the table has five points or more")
        self.shape = PchipInterpolator(voltages, frequencies / np.interp(voltages.mean(), voltages, frequencies))
        self.slope = self.shape.derivative()
        self.low, self.high = voltages[0], voltages[-1]
        self.middle = voltages.mean()
        self.scale = {}
        for band, (v, f) in table.items():
            self.scale[band] = float(np.mean(f / self.shape(v)))

    def frequency(self, band, vctrl):
        return self.scale[band] * float(self.shape(vctrl))

    def gain(self, band, vctrl):
        return self.scale[band] * float(self.slope(vctrl))

    def lock_vctrl(self, band, f_target):
        v = np.linspace(self.low, self.high, 2001)
        f = self.scale[band] * self.shape(v)
        if not f[0] <= f_target <= f[-1]:
            return None
        return float(np.interp(f_target, f, v))


def search_band(tuning, vpreset, f_target):
    """The band the counting search chooses: the one whose preset frequency is nearest the target."""
    return min(range(16), key=lambda band: abs(tuning.frequency(band, vpreset) - f_target))


def design_case(corner, tuning, ni, frac, r, c1, c2, rscale=None, cscale=None):
    """Band, code and loop figures at one frequency word, with the passives at a given scale."""
    rscale = corner.rscale if rscale is None else rscale
    cscale = corner.cscale if cscale is None else cscale
    n = ni + frac / 65536
    target = n * F_REF
    band = search_band(tuning, corner.vpreset, target)
    vctrl = tuning.lock_vctrl(band, target)
    if vctrl is None:
        raise CalibrationError(f"{corner.name}: band {band} does not reach {target / 1e9:.4f} GHz")
    f_low = tuning.frequency(band, corner.vpreset)
    f_high = tuning.frequency(band, corner.vpreset + corner.step)
    code = code_for(f_low, f_high, ni)

    # Each hardware count can be one edge off, so the codes of the counts one off either way are tried too.
    low, high = count(f_low, ni), count(f_high, ni)
    codes = sorted({choose_code(low + a, high + b) for a in (-1, 0, 1) for b in (-1, 0, 1)})

    def run(chosen):
        # The bias current, and the pump with it, scales inversely with the bias resistor.
        i_cp = corner.i_trk * pump_scale(chosen) * corner.rscale / rscale
        loop = Loop(i_cp=i_cp, kvco=tuning.gain(band, vctrl), n=n, r=r * rscale, c1=c1 * cscale,
                    c2=c2 * cscale, gain=1.0 if frac == 0 else clip_gain(corner.clip))
        return figures(loop), i_cp, loop.kvco

    result, i_cp, kvco = run(code)
    spread = [run(chosen)[0] for chosen in codes]
    result.update(band=band, vctrl=vctrl, code=code, codes=codes, i_ua=i_cp * 1e6, kvco_ghz=kvco / 1e9,
                  measured=(f_high / f_low - 1) / corner.step, local=kvco / target,
                  bw_low=min(item["bw_mhz"] for item in spread), bw_high=max(item["bw_mhz"] for item in spread),
                  pm_low=min(item["pm_deg"] for item in spread))
    return result


WORDS = ((16, 256), (20, 1024), (23, 65280), (24, 0))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Design arithmetic of the loop-gain calibration")
    parser.add_argument("corner", nargs="+",
                        help="NAME:TABLE:I_TRK_UA:VPRESET:STEP_MV:RSCALE:CSCALE:CLIP, one a corner")
    parser.add_argument("--r", type=float, default=1.5e3)
    parser.add_argument("--c1", type=float, default=100e-12)
    parser.add_argument("--c2", type=float, default=6e-12)
    args = parser.parse_args(argv)

    print(f"filter R {args.r:.0f}, C1 {args.c1 * 1e12:.1f} pF, C2 {args.c2 * 1e12:.1f} pF", flush=True)
    print("corner     R,C   word          band code  I_uA  Kvco  K/f meas/local  crossover   BW    PM"
          "   codes  BW range     PM least")
    for text in args.corner:
        try:
            name, table, i_trk, vpreset, step, rscale, cscale, clip = text.split(":")
            corner = Corner(name, read_table(table), float(i_trk) * 1e-6, float(vpreset), float(step) * 1e-3,
                            float(rscale), float(cscale), float(clip))
        except ValueError as error:
            raise SystemExit(f"calibration: cannot read the corner {text!r}: {error}") from None
        tuning = Tuning(corner.table)
        for passives in (corner.rscale, 2.0 - corner.rscale if corner.rscale != 1.0 else 1.0):
            for ni, frac in WORDS:
                case = design_case(corner, tuning, ni, frac, args.r, args.c1, args.c2, passives, passives)
                print(f"{corner.name:9s} {passives:4.2f}  {ni:2d} + {frac:5d}/2^16  {case['band']:3d} {case['code']:4d} "
                      f"{case['i_ua']:5.1f} {case['kvco_ghz']:5.2f}  {case['measured']:4.2f}/{case['local']:4.2f}  "
                      f"{case['crossover_mhz']:6.2f} {case['bw_mhz']:6.2f} {case['pm_deg']:5.1f}   "
                      f"{case['codes'][0]:2d}-{case['codes'][-1]:2d}  {case['bw_low']:4.2f}-{case['bw_high']:4.2f}  "
                      f"{case['pm_low']:5.1f}", flush=True)
            if passives == 1.0:
                break
    return 0


if __name__ == "__main__":
    sys.exit(main())
