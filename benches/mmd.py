#!/usr/bin/env python3
# Multi-modulus divider bench

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from niara import mmd_measure as mm  # noqa: E402
from niara import spice  # noqa: E402
from niara.oscillator import oscillator_frequency  # noqa: E402

SPEED_MARGIN = 1.10
WINDOW_TOP_BELOW_VDD = 0.15
POWER_FREQ = 6.0e9
POWER_RATIO = 24
SLOW_FREQ = 2.0e9
SLOW_RATIO = 28
SLOW_CYCLES = 1
SOURCE_OHMS = 200
START_RATIO = 13
# At ss and -40 C the first interval after the start from zero holds 14 input
# periods where tt holds 6, so the start, power and slow runs each run 8 periods
# longer than tt needs.
START_PERIODS = 40
SKIP_INTERVALS = 2
PLACEMENT_PERIODS = 3
OUT_LOAD = 1e-15
DATA_EDGE = 10e-12
# Counts and a cycle's mean power need only clean edges, so 50 points an input period
COUNT_POINTS = 50
# The delay figures are read in picoseconds, so 200 points an input period
TIMING_POINTS = 200
# 50 points a period of 6 GHz, 3.33 ps
POWER_STEP_LIMIT = 1.0 / POWER_FREQ / COUNT_POINTS
# 50 points a period of 2 GHz, 10 ps
SLOW_STEP_LIMIT = 1.0 / SLOW_FREQ / COUNT_POINTS
START_PROBES = ("v(vin)", "v(xdut.ck0)", "v(xdut.o0)", "v(out)")
RATIO_PROBES = ("v(vin)", "v(out)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(p4)")
POWER_PROBES = ("v(vin)", "v(out)", "i(vdut)")
SLOW_PROBES = ("v(vin)", "v(out)")

# Every ratio once, each step across the extension boundary or several bits wide
RATIO_PASS = (13, 28, 14, 27, 15, 16, 26, 17, 25, 18, 24, 19, 23, 20, 22, 21)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"mmd: run me through signoff ({', '.join(missing)} not set)")
    return {name: os.environ[name] for name in names}


def mash111(integer, fraction, cycles, seeds):
    """Ratios from a 16-bit MASH 1-1-1 with its accumulators preset to seeds."""
    modulus = 1 << 16
    first, second, third = seeds
    carry2_old = carry3_old = carry3_older = 0
    ratios = []
    for _ in range(cycles):
        first += fraction
        carry1, first = divmod(first, modulus)
        second += first
        carry2, second = divmod(second, modulus)
        third += second
        carry3, third = divmod(third, modulus)
        ratios.append(integer + carry1 + carry2 - carry2_old + carry3 - 2 * carry3_old + carry3_older)
        carry3_older, carry3_old, carry2_old = carry3_old, carry3, carry2
    return ratios


def main_plan():
    # the ratio pass, then one modulator run on each side of the extension boundary
    plan = list(RATIO_PASS)
    plan += mash111(16, 21845, 8, (40000, 20000, 50000))
    plan += mash111(24, 52429, 6, (7, 30000, 60000))
    return plan


def step_limit(freq, points):
    """Step limit that gives points time points an input period at freq."""
    return 1.0 / freq / points


def deck(env, freq, words, stop, step, probes):
    period = 1.0 / freq
    edge = 0.2 * period

    # data lines into the bench register, one PWL a bit
    sources = []
    for bit in range(5):
        level = (words[0][1] >> bit) & 1
        points = [f"0 {{{'vdd' if level else '0'}}}"]
        for at, word in words[1:]:
            value = (word >> bit) & 1
            if value != level:
                points.append(f"{at - DATA_EDGE:.6e} {{{'vdd' if level else '0'}}}")
                points.append(f"{at + DATA_EDGE:.6e} {{{'vdd' if value else '0'}}}")
                level = value
        sources.append(f"vd{bit} d{bit} 0 pwl({' '.join(points)})")
    data = "\n".join(sources)

    return f"""* mmd at {freq / 1e9:g} GHz
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/mmd.sp
.option method=trap

vbench vb 0 {{vdd}}
vdut vdd 0 {{vdd}}

* ring stand-in: pulse, source resistance and an output inverter
vclk src 0 pulse(0 {{vdd}} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})
rsrc src sr {SOURCE_OHMS * 1.0:g}
csr sr 0 {{cwire}}
N1 vin sr vb vb pmos_lvt nfin=3 l=21n
N2 vin sr 0 0 nmos_lvt nfin=3 l=21n
cvin vin 0 {{cwire}}

* ratio register clocked by the divider output, as the logic is
{data}
xq0 d0 out p0 vb 0 mmd_retime
xq1 d1 out p1 vb 0 mmd_retime
xq2 d2 out p2 vb 0 mmd_retime
xq3 d3 out p3 vb 0 mmd_retime
xq4 d4 out p4 vb 0 mmd_retime

xdut vin p0 p1 p2 p3 p4 out vdd 0 mmd

* phase detector input and wire on div_clk
N3 fbb out vb vb pmos_lvt nfin=2 l=21n
N4 fbb out 0 0 nmos_lvt nfin=2 l=21n
cfbb fbb 0 {{cwire}}
cout out 0 {OUT_LOAD:g}

* Start from zero with uic because the floating TSPC nodes leave no DC solution.
.tran {step / 2:.3e} {stop:.6e} 0 {step:.3e} uic
.control
run
wrdata wave.txt {' '.join(probes)}
.endc
.end
"""


def simulate(env, name, freq, words, stop, step, probes):
    folder = Path(env["SIGNOFF_DIR"]) / name
    begun = time.time()

    # A stop fails the bench. It is never rerun with a tighter limit, which would hide it.
    try:
        spice.run(deck(env, freq, words, stop, step, probes), folder, name)
    except spice.SimulationError as error:
        sys.exit(f"mmd: the {name} run at {freq / 1e9:.4g} GHz with a {step * 1e12:.2f} ps step limit "
                 f"stopped ({error})")

    wave = spice.read_wrdata(folder / "wave.txt", list(probes))
    if wave["time"][-1] < stop * 0.999:
        sys.exit(f"mmd: {name} stopped at {wave['time'][-1]:.3e} s of {stop:.3e} s")
    print(f"mmd: {name} simulated {stop * 1e9:.2f} ns with a {step * 1e12:.2f} ps step limit "
          f"in {time.time() - begun:.0f} s", file=sys.stderr)
    return wave


def edges_after_start(wave, vdd):
    clock_edges = mm.rising_edges(wave["time"], wave["v(vin)"], vdd / 2)
    if clock_edges.size == 0:
        sys.exit("mmd: the input clock never rose")
    out_edges = mm.rising_edges(wave["time"], wave["v(out)"], vdd / 2)
    return clock_edges, out_edges[out_edges > clock_edges[0]]


def band0_top(env, vdd):
    folder = Path(env["SIGNOFF_DIR"]) / "oscillator"
    vctrl = vdd - WINDOW_TOP_BELOW_VDD
    try:
        top = oscillator_frequency(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, 0, vctrl, "band0_top")
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"mmd: band 0 at {vctrl:.3f} V gave no frequency ({error})")
    if not np.isfinite(top) or top <= 0:
        sys.exit(f"mmd: band 0 at {vctrl:.3f} V gave {top} Hz")
    return top


def start_run(env, freq, vdd):
    """First output interval that counts the start ratio (index and start), and the delay of each edge after start-up."""
    period = 1.0 / freq
    stop = START_PERIODS * period
    wave = simulate(env, "start", freq, [(0.0, START_RATIO)], stop, step_limit(freq, TIMING_POINTS), START_PROBES)
    t = wave["time"]
    clock_edges, out_edges = edges_after_start(wave, vdd)
    if out_edges.size < SKIP_INTERVALS + 1:
        sys.exit(f"mmd: {out_edges.size} output edges in the start run")
    counts = mm.interval_counts(clock_edges, out_edges)
    print(f"mmd: start run counted {counts.tolist()}", file=sys.stderr)
    found = [index for index in range(SKIP_INTERVALS, counts.size) if counts[index] == START_RATIO]
    if not found:
        sys.exit(f"mmd: no interval of {START_RATIO} in the start run")

    # input edge to output edge, for the edges after the start-up cycles
    mid = vdd / 2
    chain = [mm.rising_edges(t, wave["v(xdut.o0)"], mid), mm.rising_edges(t, wave["v(xdut.ck0)"], mid), clock_edges]
    delay = mm.chain_delay(out_edges[SKIP_INTERVALS:], chain)
    print(f"mmd: start run delays {np.round(delay * 1e12, 3).tolist()} ps", file=sys.stderr)
    return found[0], out_edges[found[0]], delay


def schedule(first, start_edge, period, plan):
    """Data changes in the middle of each interval from the first counted one, and the stop time.

    A word presented during interval k is in force for interval k + 2.
    """
    lengths = [START_RATIO, START_RATIO] + list(plan)
    edges = [start_edge]
    for length in lengths:
        edges.append(edges[-1] + length * period)
    words = [(0.0, START_RATIO)]
    intervals = []
    for index, ratio in enumerate(plan):
        words.append((edges[index] + 0.5 * lengths[index] * period, ratio))
        intervals.append(first + index)
    stop = edges[-1] + 3 * period
    return words, intervals, stop


def contains(sequence, part):
    sequence, part = list(sequence), list(part)
    return any(sequence[index:index + len(part)] == part for index in range(len(sequence) - len(part) + 1))


def ratio_run(env, freq, vdd, first, start_edge):
    period = 1.0 / freq
    mid = vdd / 2
    plan = main_plan()

    # run the plan from the first counted interval of the start run
    words, intervals, stop = schedule(first, start_edge, period, plan)
    wave = simulate(env, "ratios", freq, words, stop, step_limit(freq, COUNT_POINTS), RATIO_PROBES)
    t = wave["time"]
    clock_edges, out_edges = edges_after_start(wave, vdd)
    if out_edges.size < SKIP_INTERVALS + 3:
        sys.exit(f"mmd: the ratio run gave only {out_edges.size} output edges")

    # compare each count with the word in force
    counts = mm.interval_counts(clock_edges, out_edges)[1:]
    bits = [wave[f"v(p{bit})"] for bit in range(5)]
    expected = mm.ratios_in_force(t, bits, out_edges, mid)
    counts, expected = counts[SKIP_INTERVALS:], expected[SKIP_INTERVALS:]
    errors = mm.ratio_errors(counts, expected)
    for index in np.nonzero(counts != expected)[0][:10]:
        print(f"mmd: interval {index + SKIP_INTERVALS + 1} counted {counts[index]} "
              f"for ratio {expected[index]}", file=sys.stderr)

    # check that the register saw every change where it was meant to
    changes = [at for at, _ in words[1:]]
    misplaced = mm.misplaced_changes(changes, out_edges, intervals, PLACEMENT_PERIODS * period)
    planned = contains(expected.tolist(), plan)
    return {"errors": errors, "checked": counts.size, "ratios": len(set(expected.tolist()) & set(range(13, 29))),
            "misplaced": misplaced, "planned": planned}


def power(env, vdd):
    period = 1.0 / POWER_FREQ

    # Stop 8 periods later than tt needs, because at ss and -40 C the first interval after the
    # start from zero holds 14 input periods where tt holds 6.
    stop = (25 + POWER_RATIO) * period
    wave = simulate(env, "power", POWER_FREQ, [(0.0, POWER_RATIO)], stop, POWER_STEP_LIMIT, POWER_PROBES)
    clock_edges, out_edges = edges_after_start(wave, vdd)
    if out_edges.size < SKIP_INTERVALS + 2:
        sys.exit(f"mmd: {out_edges.size} output edges in the power run")
    counts = mm.interval_counts(clock_edges, out_edges)
    if counts[SKIP_INTERVALS] != POWER_RATIO:
        sys.exit(f"mmd: the power run counted {counts.tolist()}, not {POWER_RATIO} in interval {SKIP_INTERVALS}")
    start, stop = out_edges[SKIP_INTERVALS], out_edges[SKIP_INTERVALS + 1]
    return mm.mean_power(wave["time"], wave["i(vdut)"], vdd, start, stop) * 1e3


def slow(env, vdd):
    period = 1.0 / SLOW_FREQ
    stop = (24 + SLOW_CYCLES * SLOW_RATIO + 1) * period
    wave = simulate(env, "slow", SLOW_FREQ, [(0.0, SLOW_RATIO)], stop, SLOW_STEP_LIMIT, SLOW_PROBES)
    clock_edges, out_edges = edges_after_start(wave, vdd)
    if out_edges.size < SKIP_INTERVALS + SLOW_CYCLES + 1:
        sys.exit(f"mmd: {out_edges.size} output edges in the slow run")
    counts = mm.interval_counts(clock_edges, out_edges)
    print(f"mmd: slow run counted {counts.tolist()}", file=sys.stderr)
    counts = counts[SKIP_INTERVALS:]
    return mm.ratio_errors(counts, np.full(counts.size, SLOW_RATIO))


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    begun = time.time()

    # band 0 at the window top on the loaded oscillator, plus the margin
    top = band0_top(env, vdd)
    freq = SPEED_MARGIN * top
    print(f"mmd: {corner} band 0 top {top / 1e9:.4g} GHz, divider tested at {freq / 1e9:.4g} GHz", file=sys.stderr)
    print(f"band0_top_ghz = {top / 1e9:.4g}")
    print(f"fin_ghz = {freq / 1e9:.4g}")

    # delay and the first counted interval, then every ratio and the modulator runs
    first, start_edge, delay = start_run(env, freq, vdd)
    result = ratio_run(env, freq, vdd, first, start_edge)
    print(f"ratio_errors = {result['errors']}")
    print(f"cycles_checked = {result['checked']}")
    print(f"ratios_covered = {result['ratios']}")
    print(f"changes_misplaced = {result['misplaced']}")
    print(f"delay_ps = {np.mean(delay) * 1e12:.4g}")
    print(f"delay_spread_ps = {np.ptp(delay) * 1e12:.4g}")

    print(f"power_mw = {power(env, vdd):.4g}")

    # long clock phases for the dynamic nodes, below the slowest band
    print(f"slow_errors = {slow(env, vdd)}")
    print(f"run_s = {time.time() - begun:.0f}")

    # A misplaced change means the run did not test the sequence it claims.
    if result["misplaced"] or not result["planned"]:
        sys.exit(f"mmd: {result['misplaced']} ratio changes fell within {PLACEMENT_PERIODS} input periods "
                 "of an output edge, or the planned sequence was not in force")
    print(spice.restarts_line())
    print(spice.cpu_line())


if __name__ == "__main__":
    main()
