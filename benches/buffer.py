#!/usr/bin/env python3
# Output buffer and clock gate bench

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from niara import phase_measure as pm  # noqa: E402
from niara import spice  # noqa: E402

LOAD = 20e-15
CLOCK_EDGE = 20e-12
ENABLE_EDGE = 25e-12
SOURCE_OHMS = 1e3
SETTLE = 4
HOLD = 3
SWEEP = 48
STEADY = 12
PROBE = 2
BISECT = 14
NARROW = 16
# Step limit: every figure is a picosecond timing figure, so each deck takes 200 points in a
# period of its own clock (1.25 ps at 4.0 GHz, 0.83 ps at 6.0 GHz, 0.67 ps at 7.5 GHz).
POINTS_PER_PERIOD = 200
# The sources of every deck start from the same levels, whatever the frequency, so one operating
# point serves them all. Its ideal source nodes are left out of the starting state.
SOURCE_NODES = ("vdd", "vdrv", "sp", "sn", "se")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"buffer: run me through signoff ({', '.join(missing)} not set)")
    return {name: os.environ[name] for name in names}


def step_limit(freq):
    return 1.0 / (POINTS_PER_PERIOD * freq)


def deck(env, freq, toggles, stop, saved, tag, analysis=None):
    period = 1.0 / freq
    high = period / 2 - CLOCK_EDGE
    limit = step_limit(freq)
    start = "\n".join(f".ic v({node})={value:.9e}" for node, value in sorted(env.get("start", {}).items()))
    if analysis is None:
        analysis = f"{start}\n.tran {limit:.6e} {stop:.12e} 0 {limit:.6e}"
        keep = f"set wr_singlescale\nset wr_vecnames\nrun\nwrdata wave_{tag}.txt {' '.join(saved)}"
    else:
        keep = f"{analysis}\nset filetype=ascii\nwrite {tag}.raw"
        analysis = ""

    # enable source, inverted by the bench inverter
    points = ["0 {vdd}"]
    level = 1
    for at in toggles:
        points += [f"{at - ENABLE_EDGE / 2:.12e} {{{'vdd' if level else '0'}}}",
                   f"{at + ENABLE_EDGE / 2:.12e} {{{'0' if level else 'vdd'}}}"]
        level = 1 - level

    return f"""* buffer at {freq / 1e9:g} GHz
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.option method=trap

vbench vdrv 0 {{vdd}}
vdut vdd 0 {{vdd}}

* ring stand-in, a pulse through a resistor and an inverter per phase
vsp sp 0 pulse(0 {{vdd}} {period / 2:.12e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.12e} {period:.12e})
vsn sn 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.12e} {period:.12e})
rsp sp spr {SOURCE_OHMS:g}
rsn sn snr {SOURCE_OHMS:g}
cspr spr 0 {{cwire}}
csnr snr 0 {{cwire}}
N1 in_p spr vdrv vdrv pmos_lvt nfin=2 l=21n
N2 in_p spr 0 0 nmos_lvt nfin=2 l=21n
N3 in_n snr vdrv vdrv pmos_lvt nfin=2 l=21n
N4 in_n snr 0 0 nmos_lvt nfin=2 l=21n

* enable from the reference domain
ven se 0 pwl({' '.join(points)})
rse se ser {SOURCE_OHMS:g}
cser ser 0 {{cwire}}
N5 clk_en ser vdrv vdrv pmos_lvt nfin=2 l=21n
N6 clk_en ser 0 0 nmos_lvt nfin=2 l=21n

xbuf in_p in_n clk clkb vdd 0 outbuf
xgate clk clk_en out vdd 0 clkgate
cload out 0 {LOAD:g}

{analysis}
.control
{keep}
.endc
.end
"""


def operating_point(env):
    """Node voltages of the shared starting point, found once with ngspice's usual order of methods."""
    folder = Path(env["SIGNOFF_DIR"])
    try:
        spice.run_op(deck(env, 6.0e9, [], 0.0, [], "start", analysis="op"), folder, "buffer_start")
        state = spice.read_raw_last(folder / "start.raw")
    except spice.SimulationError as error:
        sys.exit(f"buffer: no operating point for the starting state ({error})")
    return {node: value for node, value in state.items()
            if "#" not in node and "(" not in node and node not in SOURCE_NODES}


def simulate(env, freq, toggles, stop, saved, tag):
    folder = Path(env["SIGNOFF_DIR"])
    try:
        spice.run(deck(env, freq, toggles, stop, saved, tag), folder, f"buffer_{tag}")
    except spice.SimulationError as error:
        sys.exit(f"buffer: ngspice failed on {tag} ({error})")

    # an aborted run can exit 0, so check that the record reaches the end
    wave = pm.read_columns(folder / f"wave_{tag}.txt")
    if wave["time"][-1] < stop * (1 - 1e-9):
        sys.exit(f"buffer: {tag} stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    env["points"] = env.get("points", 0) + wave["time"].size
    return wave


def captured(env, freq, when, rising, vdd):
    # Move the enable in period PROBE and look at the first flop half a period
    # after the clock's next falling edge, before the following edge can reach it.
    # A falling enable rises a quarter period in.
    period = 1.0 / freq
    toggles = [when] if rising else [period / 4, when]
    check = (PROBE + 1.5) * period
    wave = simulate(env, freq, toggles, check + 10e-12, ["v(xgate.q1)", "v(xgate.en)"], "probe")

    # The running gate loads clk and moves the decision by 0.8 ps, so the gate must pass
    # pulses at a falling decision and be stopped at a rising one, as in the gating run.
    # The flops power up in any state and are flushed by the end of the second period.
    en = np.interp((PROBE + 0.5) * period, wave["time"], wave["v(xgate.en)"])
    if (en > vdd / 2) == rising:
        sys.exit(f"buffer: gate {'running' if rising else 'stopped'} at the decision "
                 f"of a {'rising' if rising else 'falling'} enable at {freq / 1e9:g} GHz")

    q1 = np.interp(check, wave["time"], wave["v(xgate.q1)"])
    return (q1 > vdd / 2) == rising


def sampling_edge(env, freq, rising, vdd, near=None):
    """Bracket of enable times, phase within the period, around the first flop's decision.

    With near (a phase), the search starts from the sixteenth of a period after it if the
    decision lies there, and from the whole period if not. The bracket ends up
    period / 2**BISECT wide either way.
    """
    period = 1.0 / freq
    origin = PROBE * period
    early, late, steps = origin, origin + period, BISECT

    # try the narrow start first
    if near is not None and near + period / NARROW < period:
        low, high = origin + near, origin + near + period / NARROW
        if captured(env, freq, low, rising, vdd) and not captured(env, freq, high, rising, vdd):
            early, late, steps = low, high, BISECT - int(np.log2(NARROW))

    # check the whole period unless the narrow start held
    if steps == BISECT:
        if not captured(env, freq, early, rising, vdd) or captured(env, freq, late, rising, vdd):
            sys.exit(f"buffer: first flop does not sample once a period at {freq / 1e9:g} GHz")

    for _ in range(steps):
        middle = 0.5 * (early + late)
        if captured(env, freq, middle, rising, vdd):
            early = middle
        else:
            late = middle
    return early - origin, late - origin


def toggle_times(period, aligned):
    # The sweep steps each toggle by period / (SWEEP - 1), so rising and falling
    # enables each cover one whole period. The aligned toggles come after it.
    start = SETTLE * period
    step = HOLD * period + period / (SWEEP - 1)
    times = [start + k * step for k in range(SWEEP)]
    base = np.ceil(times[-1] / period) * period + HOLD * period
    times += [base + k * HOLD * period + phase for k, phase in enumerate(aligned)]
    times.append(np.ceil(times[-1] / period) * period + HOLD * period)
    return times


def measure(wave, freq, toggles, steady, vdd):
    period = 1.0 / freq
    mid = vdd / 2
    t, out = wave["time"], wave["v(out)"]
    gating = [(toggles[0] - period, t[-1])]

    # check that the output stops once per disable
    disables = (len(toggles) - 1) // 2
    long_low = [p for p in pm.phases(t, out, mid)
                if p.level == 0 and p.width > 1.5 * period and p.start > gating[0][0]]
    if len(long_low) != disables:
        sys.exit(f"buffer: output stopped {len(long_low)} times for {disables} disables "
                 f"at {freq / 1e9:g} GHz")

    worst = pm.worst_phase(t, out, mid, period, windows=gating, band=vdd / 4)
    hold, setup = pm.low_phase_margins(t, wave["v(clk)"], wave["v(xgate.en)"], mid, gating[0])
    return {
        "min_phase_pct": worst.pct,
        "worst_at_ns": worst.start * 1e9,
        "en_hold_ps": hold * 1e12,
        "en_setup_ps": setup * 1e12,
        "duty_pct": pm.duty_pct(t, out, mid, steady),
        "duty_clk_pct": pm.duty_pct(t, wave["v(clk)"], mid, steady),
        "delay_ps": pm.edge_delay(t, wave["v(in_p)"], out, mid, steady) * 1e12,
        "power_mw": -pm.mean_over(t, wave["i(vdut)"], steady) * vdd * 1e3,
    }


def run(env, freq, vdd, tag):
    period = 1.0 / freq

    # find where the first flop decides, for each enable direction
    begun = time.time()
    env["points"] = 0
    rise = sampling_edge(env, freq, True, vdd)
    fall = sampling_edge(env, freq, False, vdd, near=rise[0])
    print(f"buffer: {tag} decision at {rise[0] * 1e12:.3f} ps (enable) and {fall[0] * 1e12:.3f} ps "
          f"(disable) into the period, found in {time.time() - begun:.0f} s and {env['points']} time points "
          f"at a step limit of {step_limit(freq) * 1e12:.3f} ps", file=sys.stderr)

    # sweep, then toggles on both sides of each decision
    begun = time.time()
    toggles = toggle_times(period, [rise[0], fall[0], rise[1], fall[1]])
    steady = (toggles[-1] + 4 * period, toggles[-1] + (4 + STEADY) * period)
    stop = steady[1] + period / 4
    saved = ["v(in_p)", "v(in_n)", "v(clk)", "v(clk_en)", "v(out)", "i(vdut)", "v(xgate.en)"]
    env["points"] = 0
    wave = simulate(env, freq, toggles, stop, saved, tag)
    print(f"buffer: {tag} gating run of {len(toggles)} toggles took {time.time() - begun:.0f} s and "
          f"{env['points']} time points", file=sys.stderr)
    return measure(wave, freq, toggles, steady, vdd)


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    freqs = [4.0e9, 6.0e9]
    if env["SIGNOFF_PROCESS"] == "ff":
        freqs.append(7.5e9)

    begun = time.time()
    env["start"] = operating_point(env)
    print(f"buffer: starting state of {len(env['start'])} nodes found", file=sys.stderr)
    results = {}
    for freq in freqs:
        tag = f"{freq / 1e9:g}".replace(".", "g")
        tag = tag if "g" in tag else tag + "g"
        results[freq] = run(env, freq, vdd, tag)
        for name, value in results[freq].items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_{tag}_{unit} = {value:.4g}")

    # figures for the rows
    nominal = results[6.0e9]
    print(f"min_phase_pct = {min(r['min_phase_pct'] for r in results.values()):.4g}")
    print(f"en_hold_ps = {min(r['en_hold_ps'] for r in results.values()):.4g}")
    print(f"en_setup_ps = {min(r['en_setup_ps'] for r in results.values()):.4g}")
    print(f"duty_pct = {nominal['duty_pct']:.4g}")
    print(f"delay_ps = {nominal['delay_ps']:.4g}")
    print(f"power_mw = {nominal['power_mw']:.4g}")
    print(spice.restarts_line())
    print(spice.cpu_line())
    print(f"run_s = {time.time() - begun:.0f}")


if __name__ == "__main__":
    main()
