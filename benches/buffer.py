#!/usr/bin/env python3
# Output buffer and clock gate bench

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from niara import oscillator, spice  # noqa: E402
from niara import phase_measure as pm  # noqa: E402

LOAD = 20e-15
START = 1.0e-9
ENABLE_EDGE = 25e-12
SOURCE_OHMS = 1e3
SETTLE = 4
HOLD = 3
SWEEP = 48
STEADY = 12
RESTART = 6
PROBE = 2
BISECT = 14
NARROW = 16
# Gmin stepping fails on the flops' operating point before source stepping finds it. The probes
# go straight to source stepping, which saves about a third of each probe's CPU time.
PROBE_OPTIONS = " gminsteps=0 noopiter"
OPERATING_POINT = re.compile(r"operating point could not be simulated", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|unable to find definition|unknown model", re.I | re.M)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"buffer: run me through signoff ({', '.join(missing)} not set)")
    return {name: os.environ[name] for name in names}


def ring_deck(env, band, vctrl, stop, tag):
    bits = "\n".join(f"vband{bit} b{bit} 0 {{{'vdd' if (band >> bit) & 1 else '0'}}}" for bit in range(4))
    saved = "v(in_p) v(in_n) v(clk) v(out) i(vdut) i(vring)"
    return f"""NIARA buffer driven by the ring
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT / 'spice' / 'vco.sp'}
vring vdd_ring 0 {{vdd}}
vdut vdd 0 {{vdd}}
vctl vctrl 0 {vctrl:.6f}
vpd pd 0 0
ven clk_en 0 {{vdd}}
{bits}
xbias pd 0 vbn vbp vpreset vdd_ring 0 bias
xring_bias vbp vbn_ring vdd_ring 0 ring_bias
xvco vctrl b0 b1 b2 b3 vbn_ring in_p in_n vdd_ring 0 vco
xin in_p ck0 vdd_ring 0 mmd_inbuf
xbuf in_p in_n clk clkb vdd 0 outbuf
xgate clk clk_en out vdd 0 clkgate
cload out 0 {LOAD:g}
.ic v(in_p)=0 v(in_n)={{vdd}}
.option method=trap
.tran 1p {stop:.12e} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave_ring_{tag}.txt {saved}
.endc
.end
"""


def lock_point(env, freq, vdd):
    folder, header, netlist = Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    try:
        return oscillator.lock_point(folder, header, netlist, vdd, freq)[:2]
    except spice.SimulationError as error:
        if "lies outside the bands" not in str(error):
            raise

    # The shared search runs every band at mid-window, where at ff the slowest band is above
    # 4.0 GHz. Its control voltage is then found below mid-window by secant.
    band = oscillator.BANDS - 1
    middle = vdd / 2
    points = [(middle, oscillator.oscillator_frequency(folder, header, netlist, vdd, band, middle,
                                                       "osc_slowest", period=1 / freq))]
    vctrl = middle + (freq - points[0][1]) / (oscillator.RELATIVE_GAIN * points[0][1])
    for step in range(oscillator.SECANT_RUNS):
        vctrl = float(np.clip(vctrl, 0.15, middle))
        frequency = oscillator.oscillator_frequency(folder, header, netlist, vdd, band, vctrl,
                                                    f"osc_slowest{step}", period=1 / points[-1][1])
        print(f"band {band}: vctrl {vctrl:.5f} V gives {frequency / 1e9:.5f} GHz", flush=True)
        if abs(frequency / freq - 1) < oscillator.TOLERANCE:
            return band, vctrl
        (v0, f0), (v1, f1) = points[-1], (vctrl, frequency)
        points.append((vctrl, frequency))
        slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 0.0
        if slope <= 0:
            sys.exit(f"buffer: band {band} does not speed up from {v0:.5f} V to {v1:.5f} V")
        vctrl += (freq - frequency) / slope
    sys.exit(f"buffer: no control voltage of band {band} gives {freq / 1e9:g} GHz")


def ring_run(env, freq, vdd, tag):
    """Figures of the buffer on the ring at its lock point, and one period of the ring's outputs."""
    folder = Path(env["SIGNOFF_DIR"])
    band, vctrl = lock_point(env, freq, vdd)
    window = (START, START + STEADY * (1 / freq))
    stop = window[1] + 0.25 / freq
    spice.run(ring_deck(env, band, vctrl, stop, tag), folder, f"buffer_ring_{tag}")
    wave = pm.read_columns(folder / f"wave_ring_{tag}.txt")
    t = wave["time"]
    if t[-1] < window[1]:
        sys.exit(f"buffer: ring run {tag} stopped at {t[-1]:.4e} s")

    # The replay holds its first quarter period at the level a quarter period after in_p rises
    # past in_n, and repeats the recorded period from there, so in_p still rises at every whole
    # period. Started at the crossing, the coupled pairs in outbuf sit balanced and the probes'
    # operating point fails at ff.
    at, direction = pm.crossings(t, wave["v(in_p)"] - wave["v(in_n)"], 0.0)
    rising = at[(direction > 0) & (at >= window[0]) & (at <= window[1])]
    if rising.size < 4:
        sys.exit(f"buffer: ring run {tag} made {rising.size} periods")
    period = float(np.mean(np.diff(rising)))
    first = rising[-3] + period / 4
    last = first + period
    inside = (t > first) & (t < last)
    times = np.concatenate([[0.0, 0.0], t[inside] - first, [period]]) + period / 4
    times[0] = 0.0
    shapes = {}
    for name in ("v(in_p)", "v(in_n)"):
        values = np.interp(np.concatenate([[first, first], t[inside], [last]]), t, wave[name])
        values[-1] = values[0]
        shapes[name] = list(zip(times, values))

    figures = {
        "duty_pct": pm.duty_pct(t, wave["v(out)"], vdd / 2, window),
        "duty_clk_pct": pm.duty_pct(t, wave["v(clk)"], vdd / 2, window),
        "delay_ps": pm.edge_delay(t, wave["v(in_p)"], wave["v(out)"], vdd / 2, window) * 1e12,
        "power_mw": -pm.mean_over(t, wave["i(vdut)"], window) * vdd * 1e3,
        "ring_power_mw": -pm.mean_over(t, wave["i(vring)"], window) * vdd * 1e3,
    }
    print(f"buffer: {tag} ring at band {band}, vctrl {vctrl:.5f} V, {1e-9 / period:.5f} GHz",
          file=sys.stderr, flush=True)
    return period, shapes, figures


def replay(name, shape):
    points = " ".join(f"{at:.6e} {value:.6f}" for at, value in shape)
    return f"{name} pwl({points}) r={shape[1][0]:.6e}"


def deck(env, ring, toggles, stop, saved, tag, options=""):
    period, shapes = ring

    # enable source, inverted by the bench inverter
    points = ["0 {vdd}"]
    level = 1
    for at in toggles:
        points += [f"{at - ENABLE_EDGE / 2:.12e} {{{'vdd' if level else '0'}}}",
                   f"{at + ENABLE_EDGE / 2:.12e} {{{'0' if level else 'vdd'}}}"]
        level = 1 - level

    return f"""* buffer at {1e-9 / period:g} GHz
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.option method=trap{options}

vbench vdrv 0 {{vdd}}
vdut vdd 0 {{vdd}}

* ring outputs, one recorded period repeated
{replay("vsp in_p 0", shapes["v(in_p)"])}
{replay("vsn in_n 0", shapes["v(in_n)"])}

* enable from the reference domain
ven se 0 pwl({' '.join(points)})
rse se ser {SOURCE_OHMS:g}
N5 clk_en ser vdrv vdrv pmos_lvt nfin=2 l=21n
N6 clk_en ser 0 0 nmos_lvt nfin=2 l=21n

xbuf in_p in_n clk clkb vdd 0 outbuf
xgate clk clk_en out vdd 0 clkgate
cload out 0 {LOAD:g}

.tran 0.5p {stop:.12e} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave_{tag}.txt {' '.join(saved)}
.endc
.end
"""


def simulate(env, ring, toggles, stop, saved, tag, options=""):
    folder = Path(env["SIGNOFF_DIR"])
    (folder / f"buffer_{tag}.sp").write_text(deck(env, ring, toggles, stop, saved, tag, options))
    done = subprocess.run(["ngspice", "-b", f"buffer_{tag}.sp"], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"buffer_{tag}.log").write_text(log)

    # At ff the replayed ring leaves source stepping alone short of the operating point,
    # so a probe that fails there is run again with gmin stepping.
    if options and OPERATING_POINT.search(log):
        return simulate(env, ring, toggles, stop, saved, tag)
    if done.returncode != 0 or ERROR.search(log):
        sys.exit(f"buffer: ngspice failed on {tag}, see {folder}/buffer_{tag}.log")

    # an aborted run can exit 0, so check that the record reaches the end
    wave = pm.read_columns(folder / f"wave_{tag}.txt")
    if wave["time"][-1] < stop * (1 - 1e-9):
        sys.exit(f"buffer: {tag} stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    return wave


def captured(env, ring, when, rising, vdd):
    # Move the enable in period PROBE and look at the first flop half a period
    # after the clock's next falling edge, before the following edge can reach it.
    # A falling enable rises a quarter period in.
    period = ring[0]
    toggles = [when] if rising else [period / 4, when]
    check = (PROBE + 1.5) * period
    wave = simulate(env, ring, toggles, check + 10e-12, ["v(xgate.q1)", "v(xgate.en)"], "probe", PROBE_OPTIONS)

    # The running gate loads clk and moves the decision by 0.8 ps, so the gate must pass
    # pulses at a falling decision and be stopped at a rising one, as in the gating run.
    # The flops power up in any state and are flushed by the end of the second period.
    en = np.interp((PROBE + 0.5) * period, wave["time"], wave["v(xgate.en)"])
    if (en > vdd / 2) == rising:
        sys.exit(f"buffer: gate {'running' if rising else 'stopped'} at the decision "
                 f"of a {'rising' if rising else 'falling'} enable at {1e-9 / ring[0]:.3f} GHz")

    q1 = np.interp(check, wave["time"], wave["v(xgate.q1)"])
    return (q1 > vdd / 2) == rising


def sampling_edge(env, ring, rising, vdd, near=None):
    """Bracket of enable times, phase within the period, around the first flop's decision.

    With near (a phase), the search starts from the sixteenth of a period after it if the
    decision lies there, and from the whole period if not. The bracket ends up
    period / 2**BISECT wide either way.
    """
    period = ring[0]
    origin = PROBE * period
    early, late, steps = origin, origin + period, BISECT

    # try the narrow start first
    if near is not None and near + period / NARROW < period:
        low, high = origin + near, origin + near + period / NARROW
        if captured(env, ring, low, rising, vdd) and not captured(env, ring, high, rising, vdd):
            early, late, steps = low, high, BISECT - int(np.log2(NARROW))

    # check the whole period unless the narrow start held
    if steps == BISECT:
        if not captured(env, ring, early, rising, vdd) or captured(env, ring, late, rising, vdd):
            sys.exit(f"buffer: first flop does not sample once a period at {1e-9 / ring[0]:.3f} GHz")

    for _ in range(steps):
        middle = 0.5 * (early + late)
        if captured(env, ring, middle, rising, vdd):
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


def measure(wave, ring, toggles, vdd):
    period = ring[0]
    mid = vdd / 2
    t, out = wave["time"], wave["v(out)"]
    gating = [(toggles[0] - period, t[-1])]

    # check that the output stops once per disable
    disables = (len(toggles) - 1) // 2
    long_low = [p for p in pm.phases(t, out, mid)
                if p.level == 0 and p.width > 1.5 * period and p.start > gating[0][0]]
    if len(long_low) != disables:
        sys.exit(f"buffer: output stopped {len(long_low)} times for {disables} disables "
                 f"at {1e-9 / ring[0]:.3f} GHz")

    worst = pm.worst_phase(t, out, mid, period, windows=gating, band=vdd / 4)
    hold, setup = pm.low_phase_margins(t, wave["v(clk)"], wave["v(xgate.en)"], mid, gating[0])
    return {
        "min_phase_pct": worst.pct,
        "worst_at_ns": worst.start * 1e9,
        "en_hold_ps": hold * 1e12,
        "en_setup_ps": setup * 1e12,
    }


def run(env, freq, vdd, tag):
    # drive the buffer from the ring at its lock point
    begun = time.time()
    period, shapes, figures = ring_run(env, freq, vdd, tag)
    ring = (period, shapes)
    print(f"buffer: {tag} lock point and ring run took {time.time() - begun:.0f} s", file=sys.stderr)

    # find where the first flop decides, for each enable direction
    begun = time.time()
    rise = sampling_edge(env, ring, True, vdd)
    fall = sampling_edge(env, ring, False, vdd, near=rise[0])
    print(f"buffer: {tag} decision at {rise[0] * 1e12:.3f} ps (enable) and {fall[0] * 1e12:.3f} ps "
          f"(disable) into the period, found in {time.time() - begun:.0f} s", file=sys.stderr)

    # sweep, then toggles on both sides of each decision
    begun = time.time()
    toggles = toggle_times(period, [rise[0], fall[0], rise[1], fall[1]])
    stop = toggles[-1] + (RESTART + 0.25) * period
    saved = ["v(clk)", "v(out)", "v(xgate.en)"]
    wave = simulate(env, ring, toggles, stop, saved, tag)
    print(f"buffer: {tag} gating run of {len(toggles)} toggles took {time.time() - begun:.0f} s",
          file=sys.stderr)
    return {**measure(wave, ring, toggles, vdd), **figures}


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    freqs = [4.0e9, 6.0e9]
    if env["SIGNOFF_PROCESS"] == "ff":
        freqs.append(7.5e9)

    begun = time.time()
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
    print(f"run_s = {time.time() - begun:.0f}")


if __name__ == "__main__":
    main()
