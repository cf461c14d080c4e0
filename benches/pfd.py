#!/usr/bin/env python3
"""Phase detector bench"""

import os
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from niara import pfd_measure as pm  # noqa: E402
from niara.spice import SimulationError, read_wrdata, run  # noqa: E402

Bias = namedtuple("Bias", "vbp vbn")

PS = 1e-12
PERIOD = 4e-9
START = 1e-9
EDGE = 20 * PS
FB_HIGH = 600 * PS
COARSE = [0, 10, -10, 20, -20, 30, -30, 40, -40, 50, -50, 200, -200, 400, -400]
FAR = (2.2,)
EDGE_BANDS = (0, 15)
GUARD = 4 * PS
NETS = ["ref", "fb", "up", "dn", "up_trk", "dn_trk", "clip", "near"]
# 6.0 GHz lock point of the oscillator bench at each corner: band code and vctrl
LOCK = {"tt": (4, 0.379), "ss": (1, 0.395), "ff": (8, 0.361)}

VDD = float(os.environ.get("SIGNOFF_VDD", "0.7"))
BAND, VCTRL = LOCK.get(os.environ.get("SIGNOFF_CORNER", ""), (8, VDD / 2))
HERE = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")

LOADS = """
.subckt pump_in a vdd vss
N1 y a vdd vdd pmos_lvt nfin=3 l=21n
N2 y vdd vdd vdd pmos_lvt nfin=3 l=21n
N3 y a x vss nmos_lvt nfin=4 l=21n
N4 x vdd vss vss nmos_lvt nfin=4 l=21n
N5 z y vdd vdd pmos_lvt nfin=3 l=21n
N6 z y vss vss nmos_lvt nfin=2 l=21n
.ends
.subckt flag_in a vdd vss
N1 y a vdd vdd pmos_lvt nfin=1 l=21n
N2 y a vss vss nmos_lvt nfin=1 l=21n
.ends
.subckt clock_in a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2 l=21n
N2 y a vss vss nmos_lvt nfin=2 l=21n
.ends
"""


def supplies(bias, band):
    # The ring_bias leaf runs in every deck, as in the loop, from the bias block's vbp.
    # Its node starts at the settled value because every transient starts from uic.
    bands = "".join(f"vb{bit} b{bit} 0 {VDD * ((band >> bit) & 1)}\n" for bit in range(4))
    return ("vdd vdd 0 {vdd}\nvss vss 0 0\n"
            f"vctrl vctrl 0 {VCTRL:.4f}\nvbp vbp 0 {bias.vbp:.5f}\n"
            "xring_bias vbp vbn_ring vdd vss ring_bias\n"
            f".ic v(vbn_ring)={bias.vbn:.5f}\n" + bands)


def bias_deck():
    return (f"* bias for the ring and the window chain\n{include(HEADER)}{include(NETLIST)}"
            "vdd vdd 0 pwl(0 0 100n {vdd})\nvpd pd 0 0\n"
            "xbias pd vbn vbp vpreset vdd 0 bias\n"
            "xring_bias vbp vbn_ring vdd 0 ring_bias\n"
            ".tran 1n 1.2u 0 2n uic\n"
            ".control\nrun\nwrdata bias.txt v(vbp) v(vbn_ring)\n.endc\n.end\n")


def include(path):
    return f'.include "{path}"\n' if path else ""


def vco_deck(bias, band, name):
    return (f"* ring period\n{include(HEADER)}{include(NETLIST)}"
            f'.include "{ROOT / "spice/vco.sp"}"\n{supplies(bias, band)}{LOADS}'
            "xvco vctrl b0 b1 b2 b3 vbn_ring out_p out_n vdd vss vco\n"
            "xlp out_p vdd vss pump_in\nxln out_n vdd vss pump_in\n"
            f".ic v(out_p)=0 v(out_n)={VDD}\n"
            ".option method=trap\n.tran 1p 6n 0 1p uic\n"
            f".control\nrun\nwrdata {name}.txt v(out_p)\n.endc\n.end\n")


def fb_source(phases):
    """Inverted feedback clock, one pulse per reference cycle at that cycle's phase.

    The pulse is short so that large steps of opposite sign cannot put the knots out of order.
    """
    knots = [(0.0, VDD)]
    for cycle, phase in enumerate(phases):
        rise = START + cycle * PERIOD + phase
        fall = rise + FB_HIGH
        knots += [(rise, VDD), (rise + EDGE, 0.0), (fall, 0.0), (fall + EDGE, VDD)]
    return "vfb fbs 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in knots) + ")\n"


def pfd_deck(phases, name, bias, band):
    # Start from zero (uic): the operating point of the latches and the chain fails at ff, -40 C,
    # and the warm-up cycles set every latch before the steps that count.
    stop = START + len(phases) * PERIOD
    probes = " ".join(f"v({net})" for net in NETS)
    return (f"* phase detector steps\n{include(HEADER)}{include(NETLIST)}"
            f'.include "{ROOT / "spice/pfd.sp"}"\n{supplies(bias, band)}{LOADS}'
            f"vref refs 0 pulse({{vdd}} 0 {START:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})\n"
            + fb_source(phases) +
            "rref refs refr 500\nrfb fbs fbr 500\n"
            "xinr refr ref vdd vss clock_in\nxinf fbr fb vdd vss clock_in\n"
            "xdut ref fb vctrl vbn_ring b0 b1 b2 b3 up dn up_trk dn_trk clip near vdd vss pfd\n"
            + "".join(f"xla{k} up vdd vss pump_in\nxlb{k} dn vdd vss pump_in\n" for k in range(4)) +
            "xltu up_trk vdd vss pump_in\nxltd dn_trk vdd vss pump_in\n"
            "xlc clip vdd vss flag_in\nxln near vdd vss flag_in\n"
            f".option method=trap\n.tran 1p {stop:.4e} 0 1p uic\n"
            f".control\nrun\nwrdata {name}.txt {probes}\n.endc\n.end\n")


def simulate_steps(phases, name, bias, tvco, band=BAND):
    # Send one long launch before the steps that count. The first one after the operating point
    # runs slow, because the band-bank nodes behind open switches start from their DC values.
    warmup = [0.0, FAR[0] * tvco]
    print(f"pfd: {name}, band {band}, {len(phases)} cycles", flush=True)
    run(pfd_deck(warmup + phases, name, bias, band), HERE, name)
    waves = read_wrdata(HERE / f"{name}.txt", NETS)
    return pm.step_table(waves, VDD / 2, PERIOD, first=len(warmup))


def ring_period(bias, band):
    name = f"vco{band}"
    run(vco_deck(bias, band, name), HERE, name)
    ring = read_wrdata(HERE / f"{name}.txt", ["out_p"])
    return pm.period(ring["time"], ring["out_p"], VDD / 2, skip=2e-9)


def main():
    print("pfd: bias", flush=True)
    run(bias_deck(), HERE, "bias")
    settled = read_wrdata(HERE / "bias.txt", ["vbp", "vbn_ring"])
    bias = Bias(float(settled["vbp"][-1]), float(settled["vbn_ring"][-1]))
    print(f"pfd: vbp {bias.vbp:.4f} V, vbn_ring {bias.vbn:.4f} V, ring period", flush=True)
    tvco = ring_period(bias, BAND)

    # coarse steps, then two well beyond the window
    far = [sign * factor * tvco for factor in FAR for sign in (1, -1)]
    steps = simulate_steps([p * PS for p in COARSE] + far, "coarse", bias, tvco)
    t_rst = pm.reset_delay(steps)
    window = pm.window_width(steps, 2.0 * tvco)
    dt = (window.up + window.dn) / 2

    # bracket the near and clip edges on each side
    reach = pm.lock_window(steps)
    fine = []
    for sign, found in ((1, reach.up), (-1, reach.dn)):
        fine += [sign * (found + k * 2 * PS) for k in range(1, 5)]
        side = 0 if sign > 0 else 1
        edge = window[side] + pm.gate_delay(steps, 250 * PS)[side] - t_rst
        fine += [sign * (edge + k * PS) for k in (-9, -5, 5, 9)]
    steps += simulate_steps(fine, "fine", bias, tvco)

    # window ratio at the band ends
    ratios = [dt / tvco]
    for band in EDGE_BANDS:
        period_band = ring_period(bias, band)
        ends = simulate_steps([FAR[0] * period_band, -FAR[0] * period_band], f"band{band}", bias, period_band, band)
        edge_window = pm.window_width(ends, 2.0 * period_band)
        ratios.append((edge_window.up + edge_window.dn) / 2 / period_band)

    reach = pm.lock_window(steps)
    offset = pm.gate_delay(steps, 250 * PS)
    flag_errors = pm.clip_errors(steps, window, GUARD, offset) + pm.near_errors(steps)
    figures = {
        "band": BAND,
        "vbn_ring_v": bias.vbn,
        "vctrl_v": VCTRL,
        "tvco_ps": tvco / PS,
        "t_rst_ps": t_rst / PS,
        "dt_ps": dt / PS,
        "dt_skew_ps": abs(window.up - window.dn) / PS,
        "dt_over_tvco": dt / tvco,
        "dt_ratio_min": min(ratios),
        "dt_ratio_max": max(ratios),
        "w_lock_ps": min(reach) / PS,
        "w_lock_skew_ps": abs(reach.up - reach.dn) / PS,
        "pfd_flag_errors": flag_errors,
        "pfd_gain_errors": pm.gain_errors(steps, 5 * PS),
        "gain_slope": pm.gain_slope(steps, 200 * PS),
        "cycles": len(steps),
    }
    for s in sorted(steps, key=lambda s: s.phase):
        print(f"pfd: phase {s.phase / PS:8.1f} ps  up {s.up / PS:6.1f}  dn {s.dn / PS:6.1f}  "
              f"up_trk {s.up_trk / PS:6.1f}  dn_trk {s.dn_trk / PS:6.1f}  clip {s.clip}  near {s.near}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
