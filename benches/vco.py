#!/usr/bin/env python3
# Ring oscillator bench

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from niara import spice  # noqa: E402
from niara import vco_measure as vm  # noqa: E402

BANDS = range(16)
POINTS = 7
MARGIN = 0.15
TARGET_GHZ = 6.0
# vbn comes from a diode-connected slvt nfet (one fin, 42 nm) carrying the constant-gm
# current, as the bias block is assumed to build it.
BIAS_CURRENT = 20e-6
SKIP_PERIODS = 1
SKIP_MIN = 0.05e-9
AVERAGE_PERIODS = 4
FIRST_GUESS_HZ = 4.0e9
PROBES = ("v(out_p)", "v(out_n)", "i(vring)")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"vco: run me through signoff ({', '.join(missing)} not set)")
    return {name: os.environ[name] for name in names}


def window(vdd):
    low, high = MARGIN, vdd - MARGIN
    return [low + (high - low) * k / (POINTS - 1) for k in range(POINTS)]


def deck(env, band, points, stop):
    bits = "\n".join(f"Vb{k} b{k} 0 {{{'vdd' if (band >> k) & 1 else '0'}}}" for k in range(4))
    runs = []
    for index, vctrl in enumerate(points):
        runs += [f"alter vctl dc={vctrl:.4f}",
                 f"tran 1p {stop:.4g} 0 1p",
                 f"wrdata b{band}_v{index}.txt {' '.join(PROBES)}",
                 "destroy all"]
    return f"""* vco band {band}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT / 'spice' / 'vco.sp'}

* supplies, ring separate from its loads
Vring vdd_ring 0 {{vdd}}
Vload vdd_load 0 {{vdd}}
Vctl vctrl 0 {points[0]:.4f}
{bits}

* bias mirror input
Ibias vdd_load vbn {BIAS_CURRENT:g}
Nbias vbn vbn 0 0 nmos_slvt nfin=1 l=42n

Xvco vctrl b0 b1 b2 b3 vbn out_p out_n vdd_ring 0 vco

* divider input and output buffer on out_p, buffer and dummy on out_n
Nl1 div out_p vdd_load vdd_load pmos_lvt nfin=3 l=21n
Nl2 div out_p 0 0 nmos_lvt nfin=2 l=21n
Nl3 bufp out_p vdd_load vdd_load pmos_lvt nfin=3 l=21n
Nl4 bufp out_p 0 0 nmos_lvt nfin=2 l=21n
Nl5 bufn out_n vdd_load vdd_load pmos_lvt nfin=3 l=21n
Nl6 bufn out_n 0 0 nmos_lvt nfin=2 l=21n
Nl7 dum out_n vdd_load vdd_load pmos_lvt nfin=3 l=21n
Nl8 dum out_n 0 0 nmos_lvt nfin=2 l=21n
Cl1 div 0 {{cwire}}
Cl2 bufp 0 {{cwire}}
Cl3 bufn 0 {{cwire}}
Cl4 dum 0 {{cwire}}

* kick the ring off its balanced point
.ic v(out_p)=0 v(out_n)={{vdd}}
.option method=trap

.control
{chr(10).join(runs)}
.endc
"""


def measure(folder, band, index, vdd, stop):
    data = spice.read_wrdata(Path(folder) / f"b{band}_v{index}.txt", PROBES)
    if data["time"][-1] < 0.99 * stop:
        raise spice.SimulationError(f"band {band} point {index} stopped at {data['time'][-1]:.3g} s")
    guess = vm.rising_crossings(data["time"], data["v(out_p)"] - data["v(out_n)"])
    period = (guess[-1] - guess[0]) / max(guess.size - 1, 1) if guess.size > 1 else stop
    skip = max(SKIP_MIN, SKIP_PERIODS * period)
    freq, start, end = vm.oscillation(data["time"], data["v(out_p)"], data["v(out_n)"], skip, AVERAGE_PERIODS)
    power = -vdd * vm.window_mean(data["time"], data["i(vring)"], start, end)
    return freq, power


def run_band(env, band, points, vdd, slowest):
    stop = SKIP_MIN + (SKIP_PERIODS + AVERAGE_PERIODS + 1.5) / slowest
    for attempt in range(2):
        spice.run(deck(env, band, points, stop), env["SIGNOFF_DIR"], f"vco_b{band}")
        try:
            return [measure(env["SIGNOFF_DIR"], band, k, vdd, stop) for k in range(len(points))]
        except ValueError as error:
            if attempt:
                raise
            print(f"band {band}: {error}; running longer", flush=True)
            stop *= 2


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    points = window(vdd)
    begun = time.time()
    rows = []
    slowest = FIRST_GUESS_HZ

    # sweep every band across the window
    for band in BANDS:
        results = run_band(env, band, points, vdd, slowest)
        for vctrl, (freq, power) in zip(points, results):
            rows.append((band, vctrl, freq / 1e9, power * 1e3))
        slowest = 0.85 * min(freq for freq, _ in results)
        print(f"band {band:2d}: {results[0][0] / 1e9:.3f} to {results[-1][0] / 1e9:.3f} GHz"
              f" ({time.time() - begun:.0f} s)", flush=True)
    table = Path(env["SIGNOFF_DIR"]) / f"vco_table_{env['SIGNOFF_CORNER']}.csv"
    vm.write_rows(table, rows)
    print(f"table written to {table}", flush=True)

    # range and seams
    tuning = vm.curves(rows)
    edges = vm.band_edges(tuning)
    f_low = min(edges[band][0] for band in tuning)
    f_high = max(edges[band][1] for band in tuning)
    seams = vm.seam_overlaps(tuning)
    overlap, seam = vm.worst(seams)
    print(f"worst seam: bands {seam} and {seam + 1}", flush=True)

    # lock point at 6.0 GHz
    middle = 0.5 * (points[0] + points[-1])
    band, vctrl, slope, segment = vm.lock_point(tuning, TARGET_GHZ, middle)
    power_band = [row[3] for row in rows if row[0] == band]
    share = (vctrl - points[segment]) / (points[segment + 1] - points[segment])
    power = power_band[segment] + share * (power_band[segment + 1] - power_band[segment])
    v_band, f_band = tuning[band]
    kvco_bottom = (f_band[1] - f_band[0]) / (v_band[1] - v_band[0])
    kvco_top = (f_band[-1] - f_band[-2]) / (v_band[-1] - v_band[-2])

    print(f"f_low_ghz = {f_low:.4f}")
    print(f"f_high_ghz = {f_high:.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"kvco_ghz_per_v = {slope:.4f}")
    print(f"kvco_bottom_ghz_per_v = {kvco_bottom:.4f}")
    print(f"kvco_top_ghz_per_v = {kvco_top:.4f}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl = {vctrl:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"done in {time.time() - begun:.0f} s", flush=True)


def plot(table, picture):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tuning = vm.curves(vm.read_rows(table))
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    colours = plt.cm.viridis([band / max(len(tuning) - 1, 1) for band in sorted(tuning)])
    for colour, band in zip(colours, sorted(tuning)):
        axes.plot(*tuning[band], marker=".", color=colour, label=str(band))
    axes.axhline(TARGET_GHZ, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title("Oscillator tuning by band")
    axes.grid(alpha=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(picture)
    print(f"plot written to {picture}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--plot":
            plot(sys.argv[2], sys.argv[3])
            sys.exit(0)
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"vco: {error}")
