"""Loaded oscillator runs: frequency at a band and control voltage, and the lock point"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from niara import loop_measure, spice

ROOT = Path(__file__).resolve().parents[1]

# Runs are measured from SETTLE on, over at least MEASURED and EDGES periods. On the runs of the
# bands at tt, ss and ff, the frequency from 1 to 2 ns differs from that from 1 to 3 ns by at most
# 3.3e-5, against the TOLERANCE of the secant.
SETTLE = 1e-9
MEASURED = 1e-9
EDGES = 4
MARGIN = 1.25
BANDS = 16
TOLERANCE = 2e-4
SECANT_RUNS = 6
# Over the corners, each band code adds 6 to 12 % of band 0's period, and near 6.0 GHz the
# frequency rises by 0.6 to 1.9 times itself a volt. The searches start from these middle values.
PERIOD_STEP = 0.09
RELATIVE_GAIN = 1.2

# Frequency figures take at least 50 points a cycle of their fastest ring. The fastest ring of the
# bands is band 0 at the window top at ff (11.3 GHz).
FREQUENCY_POINTS = 50
FASTEST_RING = 11.5e9

# The lock point's secant stops within TOLERANCE, so its runs keep 1 ps (167 points a cycle at
# 6.0 GHz, 87 at the fastest ring). At 50 points a cycle the lock point's ring read 6.5e-4 (tt) to
# 7.7e-4 (ss) slow against 0.5 ps, over three times TOLERANCE, where 1 ps reads it within 5e-5.
OSCILLATOR_STEP = "1p"

# Integration method and step limit of an oscillator run. The searches integrate by trapezoids.
# A deck that integrates otherwise runs the same ring slightly slower or faster, so the loop bench
# retunes its start point under its lock run's own integration (retune).
TRAPEZOIDAL = ("trap", OSCILLATOR_STEP)


def cycle_limit(frequency, points=FREQUENCY_POINTS):
    """Step limit for a number of points a cycle at a frequency, in ngspice's units, floored to 1 fs."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"no step limit for a frequency of {frequency!r} Hz")
    return f"{np.floor(1e15 / (points * frequency)) / 1e3:.3f}p"


def vco_frequency(waves, vdd, after=1.0e-9):
    """Mean frequency of the oscillator from its rising edges after the start-up transient."""
    edges = loop_measure.crossings(waves["time"], waves["vco"], vdd / 2)
    edges = edges[edges > after]
    if edges.size < 4:
        raise spice.SimulationError("the oscillator made fewer than four edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


# The clock gate's input stage: its clock inverters and the enable NAND, with the enable low as
# the gate's flip-flops leave it when clk_en is low. It stands in for the whole gate, whose 56
# devices took a third of every run's time. On bands 4 at tt, 0 at ff and 2 at ss the frequency
# moved by at most 3e-6 against the whole gate. Every net of the stage keeps its wire load, the
# NAND's too, although here it drives nothing.
GATE_INPUT = """.subckt gate_input clk en vdd vss
N1 cn clk vdd vdd pmos_lvt nfin=4 l=21n
N2 cn clk vss vss nmos_lvt nfin=4 l=21n
N3 cp cn vdd vdd pmos_lvt nfin=4 l=21n
N4 cp cn vss vss nmos_lvt nfin=4 l=21n
N5 g1 clk vdd vdd pmos_lvt nfin=2 l=21n
N6 g1 en vdd vdd pmos_lvt nfin=2 l=21n
N7 g1 clk gs vss nmos_lvt nfin=5 l=21n
N8 gs en vss vss nmos_lvt nfin=5 l=21n
C1 cn vss {cwire} m=1
C2 clk vss {cwire} m=1
C3 cp vss {cwire} m=1
C4 g1 vss {cwire} m=1
C5 gs vss {cwire} m=1
.ends gate_input
"""


def oscillator_deck(header, netlist, band, vctrl, stop, data, integration=TRAPEZOIDAL):
    """The oscillator with its bias and its real loads: divider input, output buffer and the gate's input."""
    method, limit = integration
    bits = "\n".join(f"vband{bit} b{bit} 0 {{{'vdd' if (band >> bit) & 1 else '0'}}}" for bit in range(4))
    return f"""NIARA oscillator at the loop's loads
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'vco.sp'}
vip vdd_ip 0 {{vdd}}
vctl vctrl 0 {vctrl:.6f}
vpd pd 0 0
vclken clk_en 0 0
{bits}
xbias pd 0 vbn vbp vpreset vdd_ip 0 bias
xring_bias vbp vbn_ring vdd_ip 0 ring_bias
xvco vctrl b0 b1 b2 b3 vbn_ring vco_p vco_n vdd_ip 0 vco
xin vco_p ck0 vdd_ip 0 mmd_inbuf
xob vco_p vco_n clk clk_out_int vdd_ip 0 outbuf
xgate clk clk_en vdd_ip 0 gate_input
{GATE_INPUT}.ic v(vco_p)=0 v(vco_n)={{vdd}}
.option method={method}
.tran 1p {stop:.6e} 0 {limit}
.control
run
wrdata {data} v(vco_p)
.endc
.end
"""


def run_length(period=None):
    """Stop time of an oscillator run: the start-up, then at least MEASURED and EDGES periods of a guessed period."""
    if period is None:
        return SETTLE + MEASURED
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"no run length for a period of {period!r} s")
    return SETTLE + max(MEASURED, EDGES * MARGIN * period)


def oscillator_frequency(folder, header, netlist, vdd, band, vctrl, name, period=None, integration=TRAPEZOIDAL):
    """Frequency of the loaded oscillator at one band and control voltage, from its edges after SETTLE.

    period, a guess of the oscillator period, sizes the run. A run that makes too few edges is
    repeated once, longer, sized from the edges that it did make.
    """
    stop = run_length(period)
    for attempt in range(2):
        spice.run(oscillator_deck(header, netlist, band, vctrl, stop, f"{name}.txt", integration), folder, name)
        waves = spice.read_wrdata(Path(folder) / f"{name}.txt", ("vco",))
        try:
            return vco_frequency(waves, vdd, after=SETTLE)
        except spice.SimulationError:
            edges = loop_measure.crossings(waves["time"], waves["vco"], vdd / 2)
            if attempt or edges.size < 3:
                raise
        stop = run_length(float(np.median(np.diff(edges[1:]))))
        print(f"{name}: too few edges in {waves['time'][-1] * 1e9:.2f} ns, running {stop * 1e9:.2f} ns", flush=True)


def _measure_all(jobs, workers):
    """Run oscillator jobs (argument tuples of oscillator_frequency), up to workers at once."""
    if workers <= 1 or len(jobs) <= 1:
        return [oscillator_frequency(*job) for job in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: oscillator_frequency(*job), jobs))


def _period_line(periods, near):
    """Straight line (code, period, period step per code) through the two known codes nearest to near."""
    first, second = sorted(sorted(periods, key=lambda code: (abs(code - near), code))[:2])
    step = (periods[second] - periods[first]) / (second - first)
    return first, periods[first], step


def band_period(frequencies, band):
    """Period of a band, interpolated or extrapolated in the code through the two nearest bands run.

    frequencies maps band codes to their frequency at one control voltage. With one band known,
    the period is taken to grow by PERIOD_STEP of it a code.
    """
    periods = _periods(frequencies)
    if band in periods:
        return periods[band]
    if len(periods) == 1:
        code, period = next(iter(periods.items()))
        return period * (1 + PERIOD_STEP * (band - code))
    code, period, step = _period_line(periods, band)
    return period + step * (band - code)


def _periods(frequencies):
    if not frequencies:
        raise ValueError("no band has been run")
    for band, frequency in frequencies.items():
        if not (0 <= band < BANDS and np.isfinite(frequency) and frequency > 0):
            raise ValueError(f"band {band} has no valid frequency ({frequency!r})")
    return {band: 1 / frequency for band, frequency in frequencies.items()}


def bracket(frequencies, target):
    """The slowest band run at or above target and the next band run below it, as (first, last); last may be None."""
    above = [band for band, frequency in frequencies.items() if frequency >= target]
    if not above:
        raise ValueError(f"{target / 1e9:.3f} GHz lies above every band run")
    first = max(above)
    last = min((band for band, frequency in frequencies.items() if band > first and frequency < target), default=None)
    return first, last


def end_band(frequencies, target):
    """The end band that holds target off the control voltage run, or None.

    Band 0 run below target, or band 15 run above it, leaves no pair of bands around the target
    there, and the lock point lies in that end band further along the window, where the logic's
    band search also leaves the loop.
    """
    last_band = BANDS - 1
    if 0 in frequencies and frequencies[0] < target:
        return 0
    if last_band in frequencies and frequencies[last_band] > target:
        return last_band
    return None


def band_probes(frequencies, target):
    """Bands to run next in the search for the adjacent pair of bands around target, empty once found.

    frequencies maps the band codes run so far to their frequency at one control voltage. Band 0,
    the fastest, comes first. The period grows almost linearly with the code, so the next codes are
    those around the code where the period line through the two runs nearest the target meets it.
    """
    last_band = BANDS - 1
    if 0 not in frequencies:
        return [0]
    periods = _periods(frequencies)
    if end_band(frequencies, target) is not None:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside the bands")
    first, last = bracket(frequencies, target)
    if last is not None and last - first == 1:
        return []

    # one run: a single code from the usual period step
    if len(periods) == 1:
        guess = (1 / target / periods[0] - 1) / PERIOD_STEP
        return [int(np.clip(round(guess), 1, last_band))]

    # more runs: the pair of codes around the crossing of the period line, inside the bracket
    if last is None:
        code, period, step = _period_line(periods, first)
        ceiling = last_band
    else:
        code, period, step = first, periods[first], (periods[last] - periods[first]) / (last - first)
        ceiling = last - 1
    guess = code + (1 / target - period) / step if step > 0 else first + 1
    below = int(np.clip(np.floor(guess), first, ceiling))
    return [band for band in (below, below + 1) if first < band <= ceiling]


def lock_point(folder, header, netlist, vdd, target=6.0e9, workers=1, found=None):
    """Band and control voltage for a target frequency, and the slope there (Hz/V).

    The pair of bands around target at mid-window is found first, then a secant on the nearer
    band's control voltage converges to within TOLERANCE. With several workers the bands of one
    round run side by side. found, when given, is a dict that receives every run's frequency under
    its (band, vctrl) key.
    """
    low, high = 0.15, vdd - 0.15
    middle = 0.5 * (low + high)
    runs = {} if found is None else found
    bands = {}

    # find the pair of bands around the target at mid-window, or the end band beyond it
    for _ in range(BANDS):
        if end_band(bands, target) is not None:
            break
        try:
            probes = band_probes(bands, target)
        except ValueError as error:
            raise spice.SimulationError(f"{error} at {middle:.3f} V") from None
        if not probes:
            break
        jobs = [(folder, header, netlist, vdd, band, middle, f"osc_band{band}",
                 band_period(bands, band) if bands else 1 / target) for band in probes]
        for band, frequency in zip(probes, _measure_all(jobs, workers)):
            bands[band] = runs[(band, middle)] = frequency
            print(f"band {band:2d}: {frequency / 1e9:.4f} GHz at {middle:.3f} V", flush=True)
    else:
        raise spice.SimulationError("the band search did not converge")
    band = end_band(bands, target)
    if band is None:
        band = min(bracket(bands, target), key=lambda code: abs(bands[code] - target))

    # refine by secant on the loaded oscillator
    points = [(middle, bands[band])]
    slope = RELATIVE_GAIN * bands[band]
    vctrl = middle + (target - points[0][1]) / slope
    for step in range(SECANT_RUNS):
        vctrl = float(np.clip(vctrl, low, high))
        if vctrl == points[-1][0] and vctrl in (low, high):
            raise spice.SimulationError(f"{target / 1e9:.3f} GHz lies beyond band {band} at the window "
                                        f"{'top' if vctrl == high else 'bottom'} ({vctrl:.3f} V)")
        frequency = oscillator_frequency(folder, header, netlist, vdd, band, vctrl, f"osc_refine{step}",
                                         period=1 / points[-1][1])
        runs[(band, vctrl)] = frequency
        points.append((vctrl, frequency))
        print(f"band {band}: vctrl {vctrl:.5f} V gives {frequency / 1e9:.5f} GHz", flush=True)
        (v0, f0), (v1, f1) = points[-2], points[-1]
        slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 0.0
        if slope <= 0:
            raise spice.SimulationError(f"band {band} does not speed up from {v0:.5f} V to {v1:.5f} V")
        if abs(frequency / target - 1) < TOLERANCE:
            return band, vctrl, slope
        vctrl += (target - frequency) / slope
    raise spice.SimulationError("the lock point search did not converge")


def retune(folder, header, netlist, vdd, band, vctrl, slope, integration, target=6.0e9, name="osc_retune"):
    """Control voltage for target under another integration, by secant from a lock point and its slope."""
    low, high = 0.15, vdd - 0.15
    points = []
    for step in range(SECANT_RUNS):
        frequency = oscillator_frequency(folder, header, netlist, vdd, band, vctrl, f"{name}{step}", period=1 / target,
                                         integration=integration)
        print(f"band {band}: vctrl {vctrl:.5f} V gives {frequency / 1e9:.5f} GHz with {integration[0]} at "
              f"{integration[1]}s", flush=True)
        if abs(frequency / target - 1) < TOLERANCE:
            return vctrl
        points.append((vctrl, frequency))
        if len(points) > 1:
            (v0, f0), (v1, f1) = points[-2:]
            if v1 != v0 and (f1 - f0) / (v1 - v0) > 0:
                slope = (f1 - f0) / (v1 - v0)
        vctrl = float(np.clip(vctrl + (target - frequency) / slope, low, high))
    raise spice.SimulationError(f"the retune of band {band} with {integration[0]} did not converge")


def frequency_table(voltages, frequencies):
    """Check a tuning table for a controlled oscillator: finite, sorted by voltage, frequency rising."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.shape != frequencies.shape or voltages.size < 2:
        raise ValueError("a tuning table needs at least two voltage and frequency pairs")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise ValueError("the tuning table holds a non-finite value")
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    if np.any(np.diff(voltages) <= 0):
        raise ValueError("the tuning table repeats a control voltage")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the oscillator frequency must rise with the control voltage over the table")
    return voltages, frequencies


def table_frequency(table, vctrl):
    """Frequency at a control voltage, interpolated in the table and extended linearly past its ends."""
    voltages, frequencies = table
    if vctrl <= voltages[0]:
        index = 0
    elif vctrl >= voltages[-1]:
        index = voltages.size - 2
    else:
        index = int(np.searchsorted(voltages, vctrl)) - 1
    slope = (frequencies[index + 1] - frequencies[index]) / (voltages[index + 1] - voltages[index])
    return float(frequencies[index] + slope * (vctrl - voltages[index]))
