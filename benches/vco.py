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
# The tail nodes need about four periods after the kick to reach their running level, so
# those periods are skipped and the figure does not depend on how long the transient ran.
SKIP_PERIODS = 4
AVERAGE_PERIODS = 4
SPAN_PERIODS = SKIP_PERIODS + AVERAGE_PERIODS + 0.6
# A guessed period may be up to 6 % short before the ninth edge falls past the stop.
GUESS_MARGIN = 1.02
ATTEMPTS = 3
FIRST_GUESS_HZ = 1.5e9
# A frequency is an average over whole periods, which takes 50 points a period. Guessed periods run
# up to 9 % long (the middle points, interpolated across the S-shaped curve), so the step limit is
# the guess over 55.
STEPS_PER_PERIOD = 50
GUESS_EXCESS = 1.1
# The slowest band has no slower band to guess from, so its steps follow 7.5 GHz, above its window
# top at every corner (6.04 GHz at ff).
SLOWEST_BAND_HZ = 7.5e9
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


def deck(env, runs):
    """One transient for each (band, index, vctrl, stop, step), the band set by its code sources."""
    first = runs[0][0]
    bits = "\n".join(f"Vb{k} b{k} 0 {{{'vdd' if (first >> k) & 1 else '0'}}}" for k in range(4))
    vdd = float(env["SIGNOFF_VDD"])
    control = []
    for band, index, vctrl, stop, step in runs:
        control += [f"alter vb{k} dc={vdd if (band >> k) & 1 else 0:g}" for k in range(4)]
        control += [f"alter vctl dc={vctrl:.4f}",
                    f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    f"wrdata b{band}_v{index}.txt {' '.join(PROBES)}",
                    "destroy all"]
    return f"""* vco bands {' '.join(str(band) for band in sorted({run[0] for run in runs}))}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT / 'spice' / 'vco.sp'}

* supplies, ring separate from its loads
Vring vdd_ring 0 {{vdd}}
Vload vdd_load 0 {{vdd}}
Vctl vctrl 0 {runs[0][2]:.4f}
{bits}

* footer bias as the analog core wires it, filter bypass open as in lock
Vpd pd 0 0
Xbias pd 0 vbn vbp vpreset vdd_load 0 bias
Xring_bias vbp vbn_rb vdd_load 0 ring_bias
Xring_filter vbn_rb 0 vbn_ring vdd_load 0 ring_filter

Xvco vctrl b0 b1 b2 b3 vbn_ring out_p out_n vdd_ring 0 vco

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
{chr(10).join(control)}
.endc
"""


def measure(folder, band, index, vdd, stop):
    data = spice.read_wrdata(Path(folder) / f"b{band}_v{index}.txt", PROBES)
    if data["time"][-1] < 0.99 * stop:
        raise spice.SimulationError(f"band {band} point {index} stopped at {data['time'][-1]:.3g} s")
    freq, start, end = vm.oscillation(data["time"], data["v(out_p)"], data["v(out_n)"], SKIP_PERIODS, AVERAGE_PERIODS)
    power = -vdd * vm.window_mean(data["time"], data["i(vring)"], start, end)
    return freq, power


def period_bound(results, band, index):
    """Longest period the point can have: that of the nearest slower band or lower vctrl already run."""
    known = [1.0 / freq for (other, below), (freq, _) in results.items() if other >= band and below <= index]
    return min(known) if known else 1.0 / FIRST_GUESS_HZ


def period_guess(results, band, index):
    """Period to size a point's transient by, from the points already run and never above period_bound.

    Between two points of its band the period is interpolated in vctrl. At a window end with the two
    next slower bands run, it is extrapolated in the band code, because the period grows almost
    linearly with the code.
    """
    bound = period_bound(results, band, index)
    periods = {point: 1.0 / freq for point, (freq, _) in results.items()}
    lower = [other for (same, other) in periods if same == band and other < index]
    upper = [other for (same, other) in periods if same == band and other > index]
    if lower and upper:
        low, high = max(lower), min(upper)
        share = (index - low) / (high - low)
        estimate = periods[(band, low)] + share * (periods[(band, high)] - periods[(band, low)])
    elif (band + 1, index) in periods and (band + 2, index) in periods:
        estimate = 2 * periods[(band + 1, index)] - periods[(band + 2, index)]
    else:
        return bound
    return min(bound, GUESS_MARGIN * estimate)


def step_limit(band, guess):
    """Step limit of a point from its guessed period."""
    period = guess / GUESS_EXCESS
    if band == BANDS[-1]:
        period = min(period, 1.0 / SLOWEST_BAND_HZ)
    return period / STEPS_PER_PERIOD


def run_points(env, name, wanted, points, vdd, results, spacing):
    """Run the (band, index) points in one ngspice process, and rerun longer any that ended too early.

    A rerun is for a guessed period that was too short for the periods a figure reads, and keeps the step.
    spacing gets each point's steps a period, from its measured frequency.
    """
    guesses = {point: period_guess(results, *point) for point in wanted}
    stops = {point: SPAN_PERIODS * guess for point, guess in guesses.items()}
    steps = {point: step_limit(point[0], guess) for point, guess in guesses.items()}
    waiting = list(wanted)
    for attempt in range(ATTEMPTS):
        runs = [(band, index, points[index], stops[(band, index)], steps[(band, index)]) for band, index in waiting]
        spice.run(deck(env, runs), env["SIGNOFF_DIR"], name if attempt == 0 else f"{name}_again{attempt}")
        short = []
        for band, index in waiting:
            try:
                results[(band, index)] = measure(env["SIGNOFF_DIR"], band, index, vdd, stops[(band, index)])
                spacing[(band, index)] = 1.0 / (results[(band, index)][0] * steps[(band, index)])
            except ValueError as error:
                if attempt == ATTEMPTS - 1:
                    raise
                print(f"band {band} point {index}: {error}; running longer", flush=True)
                stops[(band, index)] *= 2
                short.append((band, index))
        waiting = short
        if not waiting:
            return


def tuning_of(results, points):
    return vm.curves([(band, points[index], freq / 1e9) for (band, index), (freq, _) in results.items()])


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    points = window(vdd)
    middle = 0.5 * (points[0] + points[-1])
    top = POINTS - 1
    begun = time.time()
    results, spacing = {}, {}

    # sweep both window ends, slowest band first
    for band in reversed(BANDS):
        if (band + 1, 0) in results:
            run_points(env, f"vco_b{band}", [(band, 0), (band, top)], points, vdd, results, spacing)
        else:
            run_points(env, f"vco_b{band}", [(band, 0)], points, vdd, results, spacing)
            run_points(env, f"vco_b{band}_top", [(band, top)], points, vdd, results, spacing)
        print(f"band {band:2d}: {results[(band, 0)][0] / 1e9:.3f} to {results[(band, top)][0] / 1e9:.3f} GHz"
              f" ({time.time() - begun:.0f} s)", flush=True)

    # add the middle to every band that spans 6.0 GHz
    reaching = vm.reaches(tuning_of(results, points), TARGET_GHZ)
    if reaching:
        run_points(env, "vco_middle", [(band, POINTS // 2) for band in reaching], points, vdd, results, spacing)
        print(f"middle of bands {', '.join(map(str, reaching))} ({time.time() - begun:.0f} s)", flush=True)

    # fill the lock bands, or every band if a curve does not rise or bands cross
    if vm.rising_and_ordered(tuning_of(results, points)):
        full = vm.lock_candidates(tuning_of(results, points), TARGET_GHZ, middle)
    else:
        print("a curve does not rise or two bands cross; sweeping every point", flush=True)
        full = list(BANDS)
    rest = [(band, index) for band in full for index in range(POINTS) if (band, index) not in results]
    if rest:
        run_points(env, "vco_fill", rest, points, vdd, results, spacing)
        print(f"all {POINTS} points of bands {', '.join(map(str, full))} ({time.time() - begun:.0f} s)", flush=True)
    rows = sorted((band, points[index], freq / 1e9, power * 1e3) for (band, index), (freq, power) in results.items())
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
    band, vctrl, slope, segment = vm.lock_point({band: tuning[band] for band in full}, TARGET_GHZ, middle)
    share = (vctrl - points[segment]) / (points[segment + 1] - points[segment])
    below, above = results[(band, segment)][1], results[(band, segment + 1)][1]
    power = 1e3 * (below + share * (above - below))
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
    print(spice.restarts_line())
    print(spice.cpu_line())
    fewest = min(spacing, key=spacing.get)
    print(f"fewest steps a period: {spacing[fewest]:.1f}, band {fewest[0]} point {fewest[1]}", flush=True)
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
