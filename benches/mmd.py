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

# Band 0 at the top of the control window, plus 10 %. These follow the oscillator
# bench at each corner and must be raised if that bench reports a faster band 0.
TEST_FREQ = {"tt": 10.2e9, "ss": 8.0e9, "ff": 12.5e9}
SPEED_STEPS = (1.15, 1.3)
POWER_FREQ = 6.0e9
POWER_RATIO = 24
SLOW_FREQ = 2.0e9
SLOW_RATIO = 28
SOURCE_OHMS = 200
WARM_RATIO = 24
WARM_EDGES = 5
SKIP_INTERVALS = 2
OUT_LOAD = 1e-15
PROBES = ("v(vin)", "v(xdut.ck0)", "v(xdut.o0)", "v(out)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(p4)", "i(vdut)")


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
    # every ratio held for two cycles, then three modulator runs
    plan = [ratio for ratio in range(13, 29) for _ in range(2)]
    plan += mash111(16, 21845, 24, (40000, 20000, 50000))
    plan += mash111(20, 1024, 20, (40000, 20000, 50000))
    plan += mash111(24, 52429, 16, (7, 30000, 60000))
    return plan


def speed_plan():
    return [15, 27, 13, 28, 21, 15, 27, 16, 13]


def deck(env, freq, words, stop, power=False):
    period = 1.0 / freq
    edge = 0.2 * period
    # Cap the step because longer ones stall the drive inverter's input at ss
    # and ff. The slow and power runs need the tighter cap.
    step = min(period / 50, 2.5e-12 if period < 150e-12 else 1e-12)

    # data lines into the bench register, one PWL a bit
    sources = []
    for bit in range(5):
        level = (words[0][1] >> bit) & 1
        points = [f"0 {{{'vdd' if level else '0'}}}"]
        for at, word in words[1:]:
            value = (word >> bit) & 1
            if value != level:
                points.append(f"{at - 10e-12:.6e} {{{'vdd' if level else '0'}}}")
                points.append(f"{at + 10e-12:.6e} {{{'vdd' if value else '0'}}}")
                level = value
        sources.append(f"vd{bit} d{bit} 0 pwl({' '.join(points)})")
    data = "\n".join(sources)
    saved = "v(vin) v(out) i(vdut)" if power else " ".join(PROBES)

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
cout out 0 {OUT_LOAD:g}

* Start from zero with uic because the floating TSPC nodes leave no DC solution.
.tran {step / 2:.3e} {stop:.6e} 0 {step:.3e} uic
.control
run
wrdata wave.txt {saved}
.endc
.end
"""


def simulate(env, name, freq, words, stop, power=False):
    folder = Path(env["SIGNOFF_DIR"]) / name
    begun = time.time()
    spice.run(deck(env, freq, words, stop, power), folder, name, minutes=40)
    names = ["v(vin)", "v(out)", "i(vdut)"] if power else list(PROBES)
    wave = spice.read_wrdata(folder / "wave.txt", names)
    if wave["time"][-1] < stop * 0.999:
        sys.exit(f"mmd: {name} stopped at {wave['time'][-1]:.3e} s of {stop:.3e} s")
    print(f"mmd: {name} simulated {stop * 1e9:.1f} ns in {time.time() - begun:.0f} s", file=sys.stderr)
    return wave


def schedule(first_edges, period, plan):
    """Data-change times for plan, taken mid-interval from edges seen in the warm-up run."""
    lengths = [WARM_RATIO, WARM_RATIO] + list(plan)
    edges = [first_edges[-1]]
    for length in lengths:
        edges.append(edges[-1] + length * period)
    words = [(0.0, WARM_RATIO)]
    for index, ratio in enumerate(plan):
        words.append((edges[index] + 0.5 * lengths[index] * period, ratio))
    stop = edges[-1] + 0.5 * plan[-1] * period
    return words, stop


def check(env, name, freq, plan, vdd):
    period = 1.0 / freq
    mid = vdd / 2

    # warm-up run at one ratio gives the edge times to place the data changes
    warm_stop = (WARM_EDGES + 2) * WARM_RATIO * period
    warm = simulate(env, f"{name}_warm", freq, [(0.0, WARM_RATIO)], warm_stop)
    out_edges = mm.rising_edges(warm["time"], warm["v(out)"], mid)
    if out_edges.size < WARM_EDGES:
        print(f"mmd: {name} gave {out_edges.size} output edges in the warm-up", file=sys.stderr)
        return None
    words, stop = schedule(out_edges[:WARM_EDGES], period, plan)

    # full run with the ratio changing
    wave = simulate(env, name, freq, words, stop)
    t = wave["time"]
    clock_edges = mm.rising_edges(t, wave["v(vin)"], mid)
    out_edges = mm.rising_edges(t, wave["v(out)"], mid)
    out_edges = out_edges[out_edges > clock_edges[0]]
    if out_edges.size < SKIP_INTERVALS + 3:
        print(f"mmd: {name} gave only {out_edges.size} output edges", file=sys.stderr)
        return None
    counts = mm.interval_counts(clock_edges, out_edges)[1:]
    bits = [wave[f"v(p{bit})"] for bit in range(5)]
    expected = mm.ratios_in_force(t, bits, out_edges, mid)
    counts, expected = counts[SKIP_INTERVALS:], expected[SKIP_INTERVALS:]
    errors = mm.ratio_errors(counts, expected)
    for index in np.nonzero(counts != expected)[0][:10]:
        print(f"mmd: {name} interval {index + SKIP_INTERVALS + 1} counted {counts[index]} "
              f"for ratio {expected[index]}", file=sys.stderr)

    # delay from the divider input through the first cell to the output
    chain = [mm.rising_edges(t, wave["v(xdut.o0)"], mid), mm.rising_edges(t, wave["v(xdut.ck0)"], mid), clock_edges]
    delay = mm.chain_delay(out_edges[SKIP_INTERVALS:], chain)
    return {"errors": errors, "checked": counts.size, "ratios": len(set(expected.tolist()) & set(range(13, 29))),
            "delay": float(np.mean(delay)), "delay_spread": float(np.ptp(delay))}


def power(env, vdd):
    period = 1.0 / POWER_FREQ
    stop = 5 * POWER_RATIO * period
    wave = simulate(env, "power", POWER_FREQ, [(0.0, POWER_RATIO)], stop, power=True)
    out_edges = mm.rising_edges(wave["time"], wave["v(out)"], vdd / 2)
    if out_edges.size < 4:
        sys.exit(f"mmd: {out_edges.size} output edges in the power run")
    return mm.mean_power(wave["time"], wave["i(vdut)"], vdd, out_edges[-3], out_edges[-1]) * 1e3


def slow(env, vdd):
    period = 1.0 / SLOW_FREQ
    stop = 5.5 * SLOW_RATIO * period
    wave = simulate(env, "slow", SLOW_FREQ, [(0.0, SLOW_RATIO)], stop, power=True)
    t = wave["time"]
    clock_edges = mm.rising_edges(t, wave["v(vin)"], vdd / 2)
    out_edges = mm.rising_edges(t, wave["v(out)"], vdd / 2)
    out_edges = out_edges[out_edges > clock_edges[0]]
    if out_edges.size < SKIP_INTERVALS + 3:
        sys.exit(f"mmd: {out_edges.size} output edges in the slow run")
    counts = mm.interval_counts(clock_edges, out_edges)[SKIP_INTERVALS:]
    return mm.ratio_errors(counts, np.full(counts.size, SLOW_RATIO))


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    if corner not in TEST_FREQ:
        sys.exit(f"mmd: no test frequency for corner {corner}")
    freq = TEST_FREQ[corner]
    begun = time.time()

    # every ratio and modulator runs at the test frequency
    print(f"mmd: {corner} at {freq / 1e9:g} GHz", file=sys.stderr)
    result = check(env, "main", freq, main_plan(), vdd)
    if result is None:
        sys.exit("mmd: the divider gave no usable output at the test frequency")

    # faster runs until one fails
    fmax = freq if result["errors"] == 0 else 0.0
    for factor in SPEED_STEPS if fmax else ():
        faster = check(env, f"speed_{factor:g}", freq * factor, speed_plan(), vdd)
        if faster is None or faster["errors"]:
            break
        fmax = freq * factor

    print(f"fin_ghz = {freq / 1e9:.4g}")
    print(f"ratio_errors = {result['errors']}")
    print(f"cycles_checked = {result['checked']}")
    print(f"ratios_covered = {result['ratios']}")
    print(f"fmax_ghz = {fmax / 1e9:.4g}")
    print(f"fmax_margin_pct = {(fmax / freq - 1) * 100 if fmax else -100:.4g}")
    print(f"delay_ps = {result['delay'] * 1e12:.4g}")
    print(f"delay_spread_ps = {result['delay_spread'] * 1e12:.4g}")
    print(f"power_mw = {power(env, vdd):.4g}")

    # long clock phases for the dynamic nodes, below the slowest band
    print(f"slow_errors = {slow(env, vdd)}")
    print(f"run_s = {time.time() - begun:.0f}")


if __name__ == "__main__":
    main()
