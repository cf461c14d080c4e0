"""Loaded oscillator runs: frequency at a band and control voltage, and the lock point"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from niara import loop_measure, spice

ROOT = Path(__file__).resolve().parents[1]


def vco_frequency(waves, vdd, after=1.0e-9):
    """Mean frequency of the oscillator from its rising edges after the start-up transient."""
    edges = loop_measure.crossings(waves["time"], waves["vco"], vdd / 2)
    edges = edges[edges > after]
    if edges.size < 4:
        raise spice.SimulationError("the oscillator made fewer than four edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def oscillator_deck(header, netlist, band, vctrl, stop, data):
    """The oscillator with its bias and its real loads: divider input, output buffer and gate."""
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
xbias pd vbn vbp vpreset vdd_ip 0 bias
xring_bias vbp vbn_ring vdd_ip 0 ring_bias
xvco vctrl b0 b1 b2 b3 vbn_ring vco_p vco_n vdd_ip 0 vco
xin vco_p ck0 vdd_ip 0 mmd_inbuf
xob vco_p vco_n clk clk_out_int vdd_ip 0 outbuf
xgate clk clk_en clk_out vdd_ip 0 clkgate
cload clk_out 0 20f
.ic v(vco_p)=0 v(vco_n)={{vdd}}
.option method=trap
.tran 1p {stop:.6e} 0 1p
.control
run
wrdata {data} v(vco_p)
.endc
.end
"""


def oscillator_frequency(folder, header, netlist, vdd, band, vctrl, name):
    """Frequency of the loaded oscillator at one band and control voltage."""
    stop = 3e-9
    spice.run(oscillator_deck(header, netlist, band, vctrl, stop, f"{name}.txt"), folder, name)
    waves = spice.read_wrdata(Path(folder) / f"{name}.txt", ("vco",))
    return vco_frequency(waves, vdd, after=1e-9)


def _measure_all(jobs, workers):
    """Run oscillator jobs (argument tuples of oscillator_frequency), up to workers at once."""
    if workers <= 1 or len(jobs) <= 1:
        return [oscillator_frequency(*job) for job in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: oscillator_frequency(*job), jobs))


def lock_point(folder, header, netlist, vdd, target=6.0e9, workers=1):
    """Band and control voltage for a target frequency: the band nearest it at mid-window, then a secant.

    With several workers the bands are searched with that many probes a round.
    """
    low, high = 0.15, vdd - 0.15
    middle = 0.5 * (low + high)
    cache = {}

    def at_middle(bands):
        missing = [band for band in dict.fromkeys(bands) if band not in cache]
        jobs = [(folder, header, netlist, vdd, band, middle, f"osc_band{band}") for band in missing]
        for band, frequency in zip(missing, _measure_all(jobs, workers)):
            cache[band] = frequency
            print(f"band {band:2d}: {frequency / 1e9:.4f} GHz at {middle:.3f} V", flush=True)

    # search the bands, which slow down as the code rises
    first, last = 0, 15
    at_middle([first, last] + ([(first + last) // 2] if workers > 2 else []))
    if cache[first] < target or cache[last] > target:
        raise spice.SimulationError(f"{target / 1e9:.3f} GHz lies outside the bands at mid-window")
    while True:
        first = max(band for band in cache if band <= last and cache[band] >= target)
        last = min(band for band in cache if band > first and cache[band] < target)
        if last - first <= 1:
            break
        probes = max(1, min(workers, last - first - 1))
        at_middle([first + round((last - first) * (index + 1) / (probes + 1)) for index in range(probes)])
    band = min((first, last), key=lambda code: abs(cache[code] - target))

    # refine by secant on the loaded oscillator
    points = [(middle, cache[band])]
    slope = target / 1.0
    vctrl = middle + (target - points[0][1]) / slope
    for step in range(6):
        vctrl = float(np.clip(vctrl, low, high))
        frequency = oscillator_frequency(folder, header, netlist, vdd, band, vctrl, f"osc_refine{step}")
        points.append((vctrl, frequency))
        print(f"band {band}: vctrl {vctrl:.5f} V gives {frequency / 1e9:.5f} GHz", flush=True)
        if abs(frequency / target - 1) < 2e-4:
            return band, vctrl, slope
        (v0, f0), (v1, f1) = points[-2], points[-1]
        slope = (f1 - f0) / (v1 - v0)
        vctrl += (target - frequency) / slope
    raise spice.SimulationError("the lock point search did not converge")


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
