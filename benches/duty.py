#!/usr/bin/env python3
# Output duty cycle under mismatch

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from niara import mismatch, oscillator, spice  # noqa: E402
from niara import phase_measure as pm  # noqa: E402

TARGET = 6.0e9
SEEDS = range(1, 21)
LOAD = 20e-15
START = 1.0e-9
# Each seed starts from the nominal run's last point, so its ring only has to settle the
# offsets. It still drifts slowly after that, and at tt seed 1's duty over periods 2 to 8 was
# 0.05 % above that over periods 8 to 14.
SETTLE = 2
MEASURED = 4
# Step limit: the duty cycle is a picosecond timing figure, so 200 points in a period of the
# 6.0 GHz output (0.83 ps).
POINTS_PER_PERIOD = 200
STEP_LIMIT = 1 / (POINTS_PER_PERIOD * TARGET)
SAVED = ("v(vco_p)", "v(vco_n)", "v(clk)", "v(out)", "i(vring)", "i(vdut)")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_SIGVT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"duty: run me through signoff ({', '.join(missing)} not set)")
    return {name: os.environ[name] for name in names}


def deck(env, band, vctrl, stop, state=None):
    bits = "\n".join(f"vband{bit} b{bit} 0 {{{'vdd' if (band >> bit) & 1 else '0'}}}" for bit in range(4))
    if state is None:
        initial = ".ic v(vco_p)=0 v(vco_n)={vdd}"
        keep = "wrdata wave.txt " + " ".join(SAVED) + "\nset filetype=ascii\nwrite state.raw"
    else:
        initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(state.items()))
        keep = "wrdata wave.txt " + " ".join(SAVED)
    return f"""NIARA duty at the lock point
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
xvco vctrl b0 b1 b2 b3 vbn_ring vco_p vco_n vdd_ring 0 vco
xin vco_p ck0 vdd_ring 0 mmd_inbuf
xob vco_p vco_n clk clk_out_int vdd 0 outbuf
xgate clk clk_en out vdd 0 clkgate
cload out 0 {LOAD:g}
{initial}
.option method=trap
.tran {STEP_LIMIT:.6e} {stop:.6e} 0 {STEP_LIMIT:.6e}
.control
set wr_singlescale
set wr_vecnames
run
{keep}
.endc
.end
"""


def simulate(env, text, name):
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(exist_ok=True)
    try:
        spice.run(text, folder, "duty")
    except spice.SimulationError as error:
        sys.exit(f"duty: ngspice failed on {name} ({error})")
    wave = pm.read_columns(folder / "wave.txt")
    print(f"duty: {name} ran {wave['time'].size} time points", file=sys.stderr, flush=True)
    return wave, folder


def measure(wave, vdd, window):
    t = wave["time"]
    if t[-1] < window[1]:
        raise spice.SimulationError(f"the run stopped at {t[-1]:.4e} s, inside its window")
    return {
        "duty": pm.duty_pct(t, wave["v(out)"], vdd / 2, window),
        "duty_clk": pm.duty_pct(t, wave["v(clk)"], vdd / 2, window),
        "ring_power": -pm.mean_over(t, wave["i(vring)"], window) * vdd * 1e3,
        "buffer_power": -pm.mean_over(t, wave["i(vdut)"], window) * vdd * 1e3,
    }


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    sigvt = float(env["SIGNOFF_SIGVT"])
    folder = Path(env["SIGNOFF_DIR"])
    period = 1 / TARGET
    begun = time.time()

    # find the lock point with the ring's loads
    band, vctrl, _ = oscillator.lock_point(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, TARGET)
    print(f"duty: lock point band {band}, vctrl {vctrl:.5f} V", file=sys.stderr, flush=True)

    # run the nominal ring from its start and keep its last point
    stop = START + (MEASURED + 0.25) * period
    wave, place = simulate(env, deck(env, band, vctrl, stop), "nominal")
    nominal = measure(wave, vdd, (START, START + MEASURED * period))
    state = {node: value for node, value in spice.read_raw_last(place / "state.raw").items()
             if "#" not in node and node not in ("vdd", "vdd_ring", "vctrl", "pd", "clk_en")
             and not node.startswith("b") and "(" not in node}
    print(f"duty: nominal {nominal['duty']:.3f} %, clk {nominal['duty_clk']:.3f} %", file=sys.stderr, flush=True)

    # run each seed from the nominal state
    text = mismatch.inline(deck(env, band, vctrl, (SETTLE + MEASURED + 0.25) * period, state), folder,
                           keep=[env["SIGNOFF_HEADER"]])
    window = (SETTLE * period, (SETTLE + MEASURED) * period)
    duties = []
    for seed in SEEDS:
        wave, _ = simulate(env, mismatch.vary(text, seed, sigvt), f"seed{seed}")
        duties.append(measure(wave, vdd, window)["duty"])
        print(f"duty: seed {seed} gives {duties[-1]:.3f} %", file=sys.stderr, flush=True)
    duties = np.array(duties)

    # The stretch rows read one figure, so duty_pct holds the seed farther from 50 %.
    low, high = float(duties.min()), float(duties.max())
    print(f"duty_nominal_pct = {nominal['duty']:.4g}")
    print(f"duty_clk_nominal_pct = {nominal['duty_clk']:.4g}")
    print(f"duty_low_pct = {low:.4g}")
    print(f"duty_high_pct = {high:.4g}")
    print(f"duty_mean_pct = {duties.mean():.4g}")
    print(f"duty_sigma_pct = {duties.std(ddof=1):.4g}")
    print(f"duty_pct = {low if 50 - low > high - 50 else high:.4g}")
    print(f"ring_power_mw = {nominal['ring_power']:.4g}")
    print(f"buffer_power_mw = {nominal['buffer_power']:.4g}")
    print(f"seeds = {len(duties)}")
    print(spice.restarts_line())
    print(spice.cpu_line())
    print(f"run_s = {time.time() - begun:.0f}")


if __name__ == "__main__":
    main()
