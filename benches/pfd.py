#!/usr/bin/env python3
"""Phase detector bench"""

import os
import re
import sys
import time
from collections import namedtuple
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from niara import pfd_measure as pm  # noqa: E402
from niara.oscillator import band_period, lock_point, oscillator_frequency  # noqa: E402
from niara.spice import SimulationError, cpu_line, read_wrdata, restarts_line, run  # noqa: E402

Bias = namedtuple("Bias", "vbp vbn")
Point = namedtuple("Point", "band vctrl")

PS = 1e-12
TARGET = 6.0e9
# The reference period is nine VCO periods, at least 1.5 ns, in place of the 4 ns of the loop.
# The chain is back at rest before the next edge after the longest step, and every flag has
# settled well before the falling reference edge. A 1 ns period moved the clipped width by up to
# 0.8 ps at tt, because the step before still acts after 1 ns.
PERIODS_PER_CYCLE = 9
SHORTEST_CYCLE = 1.5e-9
SETTLE = 0.3e-9
# The run stops 0.6 of a cycle after the last reference edge. Every pulse of that cycle has ended
# and its flags are read at the falling reference edge, half a cycle in, so the rest of the cycle
# would add only idle time.
LAST_CYCLE = 0.6
# A step shorter than one VCO period launches the chain only briefly, so the cycle after it lasts
# 0.6 of a full one (0.9 ns at 6.0 GHz). Long steps keep the full cycle before the next edge.
SHORT_CYCLE = 0.6
EDGE = 20 * PS

# step limits, trapezoidal integration
# 2 ps holds every width within 0.6 ps of 1 ps, where 200 points of the 6.0 GHz chain cost more.
STEP_LIMIT = 2 * PS
# The bias deck reads only the levels it settles to, so its step follows the 100 ns supply ramp.
RAMP = 100e-9
RAMP_POINTS = 50
BIAS_STEP = RAMP / RAMP_POINTS

NEAR_STEPS = [0, 20, -20, 30, -30, 40, -40]
LONG_STEPS = [200, 400]
FAR = 2.2
# One step each side of the clip edge, just outside the guard, tests the clip flag where it turns.
CLIP_OFFSETS = (-5, 5)
EDGE_BANDS = (0, 15)
GUARD = 4 * PS
NETS = ["ref", "fb", "up", "dn", "up_trk", "dn_trk", "clip", "near"]

VDD = float(os.environ.get("SIGNOFF_VDD", "0.7"))
CORNER = os.environ.get("SIGNOFF_CORNER", "")
HERE = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")

PUMP_INPUT = """N1 y a vdd vdd pmos_lvt nfin=3 l=21n
N2 y vdd vdd vdd pmos_lvt nfin=3 l=21n
N3 y a x vss nmos_lvt nfin=4 l=21n
N4 x vdd vss vss nmos_lvt nfin=4 l=21n
N5 z y vdd vdd pmos_lvt nfin=3 l=21n
N6 z y vss vss nmos_lvt nfin=2 l=21n
C1 y vss {cwire} m=1
C2 x vss {cwire} m=1
C3 z vss {cwire} m=1
"""
# The four pump inputs on up and on dn switch together, so each set is one copy with four times
# the fins and four wire loads on each net. On the first 4 ns of the tt coarse deck this moved no
# edge by 0.01 fs and cut the simulator time by a fifth.
PUMP_INPUTS = 4
WIDE_PUMP_INPUT = re.sub(r"nfin=(\d+)", lambda found: f"nfin={PUMP_INPUTS * int(found.group(1))}", PUMP_INPUT)
WIDE_PUMP_INPUT = re.sub(r"\bm=1\b", f"m={PUMP_INPUTS}", WIDE_PUMP_INPUT)

# bench loads, each net with its wire load
LOADS = f"""
.subckt pump_in a vdd vss
{PUMP_INPUT}.ends
.subckt pump_in{PUMP_INPUTS} a vdd vss
{WIDE_PUMP_INPUT}.ends
.subckt flag_in a vdd vss
N1 y a vdd vdd pmos_lvt nfin=1 l=21n
N2 y a vss vss nmos_lvt nfin=1 l=21n
C1 y vss {{cwire}} m=1
.ends
.subckt clock_in a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2 l=21n
N2 y a vss vss nmos_lvt nfin=2 l=21n
.ends
"""


class Clock:
    """Wall and simulator CPU seconds spent in each part of the bench, printed as it goes."""

    def __init__(self):
        self.start = self.last = self.now()

    @staticmethod
    def now():
        times = os.times()
        return time.monotonic(), times.children_user + times.children_system

    def lap(self, part, since=None):
        now = self.now()
        since = since or self.last
        print(f"pfd: {part} took {now[0] - since[0]:.0f} s, {now[1] - since[1]:.0f} s of simulator CPU", flush=True)
        self.last = now


def include(path):
    return f'.include "{path}"\n'


def supplies(bias, point):
    # The ring_bias leaf runs in every deck, as in the loop, from the bias block's vbp.
    # Its node starts at the settled value because every transient starts from uic.
    bands = "".join(f"vb{bit} b{bit} 0 {VDD * ((point.band >> bit) & 1)}\n" for bit in range(4))
    return ("vdd vdd 0 {vdd}\nvss vss 0 0\n"
            f"vctrl vctrl 0 {point.vctrl:.5f}\nvbp vbp 0 {bias.vbp:.5f}\n"
            "xring_bias vbp vbn_ring vdd vss ring_bias\n"
            f".ic v(vbn_ring)={bias.vbn:.5f}\n" + bands)


def bias_deck():
    return (f"* bias for the ring and the window chain\n{include(HEADER)}{include(NETLIST)}"
            f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})\nvpd pd 0 0\n"
            "xbias pd 0 vbn vbp vpreset vdd 0 bias\n"
            "xring_bias vbp vbn_ring vdd 0 ring_bias\n"
            f".option method=trap\n.tran {BIAS_STEP:.4e} 1.2u 0 {BIAS_STEP:.4e} uic\n"
            ".control\nrun\nwrdata bias.txt v(vbp) v(vbn_ring)\n.endc\n.end\n")


def cycle_time(tvco):
    return max(SHORTEST_CYCLE, PERIODS_PER_CYCLE * tvco)


def cycle_times(phases, tvco):
    """Time from each reference edge to the next, shortened after steps of less than one VCO period."""
    period = cycle_time(tvco)
    return [SHORT_CYCLE * period if abs(phase) < tvco else period for phase in phases]


def clock_source(name, node, rises, widths):
    """Inverted clock with one high pulse of the given width at each rise, knots on a 10 fs grid."""
    knots = [(0.0, VDD)]
    for rise, width in zip(rises, widths):
        fall = rise + width
        knots += [(rise, VDD), (rise + EDGE, 0.0), (fall, 0.0), (fall + EDGE, VDD)]
    text = " ".join(f"{round(t * 1e14) / 1e14:.7e} {v:.4f}" for t, v in knots)
    return f"{name} {node} 0 pwl({text})\n"


def pfd_deck(phases, cycles, name, bias, point):
    # Start from zero (uic): the operating point of the latches and the chain fails at ff, -40 C,
    # and the warm-up cycle sets every latch before the steps that count.
    start = SETTLE + max(0.0, -min(phases))
    rises = [start + sum(cycles[:cycle]) for cycle in range(len(phases))]
    stop = rises[-1] + LAST_CYCLE * cycles[-1]
    probes = " ".join(f"v({net})" for net in NETS)
    return (f"* phase detector steps\n{include(HEADER)}{include(NETLIST)}"
            f'.include "{ROOT / "spice/pfd.sp"}"\n{supplies(bias, point)}{LOADS}'
            + clock_source("vref", "refs", rises, [cycle / 2 for cycle in cycles])
            # The feedback pulse lasts a quarter cycle, so that long steps of opposite sign keep the knots in order.
            + clock_source("vfb", "fbs", [rise + phase for rise, phase in zip(rises, phases)],
                           [cycle / 4 for cycle in cycles]) +
            "rref refs refr 500\nrfb fbs fbr 500\ncrefr refr 0 {cwire}\ncfbr fbr 0 {cwire}\n"
            "xinr refr ref vdd vss clock_in\nxinf fbr fb vdd vss clock_in\n"
            "xdut ref fb vctrl vbn_ring b0 b1 b2 b3 up dn up_trk dn_trk clip near vdd vss pfd\n"
            + f"xla up vdd vss pump_in{PUMP_INPUTS}\nxlb dn vdd vss pump_in{PUMP_INPUTS}\n" +
            "xltu up_trk vdd vss pump_in\nxltd dn_trk vdd vss pump_in\n"
            "xlc clip vdd vss flag_in\nxln near vdd vss flag_in\n"
            f".option method=trap\n.tran {STEP_LIMIT:.4e} {stop:.4e} 0 {STEP_LIMIT:.4e} uic\n"
            f".control\nrun\nwrdata {name}.txt {probes}\n.endc\n.end\n")


def simulate_steps(phases, name, bias, point, tvco):
    # Send one long launch before the steps that count. The first one after the start runs slow,
    # because the band-bank nodes behind open switches start from their DC values. It leads with
    # the feedback, so that no long pulse of the other sign follows while the chain recovers.
    warmup = [-FAR * tvco]
    cycles = cycle_times(warmup + phases, tvco)
    short = sum(cycle < max(cycles) for cycle in cycles)
    cut = f", {short} of them cut to {min(cycles) * 1e9:.2f} ns" if short else ""
    print(f"pfd: {name}, band {point.band}, {len(phases)} cycles of {max(cycles) * 1e9:.2f} ns{cut}", flush=True)
    run(pfd_deck(warmup + phases, cycles, name, bias, point), HERE, name)
    waves = read_wrdata(HERE / f"{name}.txt", NETS)

    # Read each cycle within half the shortest cycle of its reference edge (0.45 ns against the
    # 400 ps step at 6.0 GHz). A cycle that this misses stops the bench below.
    steps = pm.step_table(waves, VDD / 2, min(cycles), first=len(warmup))
    if len(steps) != len(phases):
        raise SimulationError(f"{name}: {len(steps)} of {len(phases)} cycles were read")
    return steps


def ring_period(point, name, guess):
    frequency = oscillator_frequency(HERE, HEADER, NETLIST, VDD, point.band, point.vctrl, name, period=guess)
    print(f"pfd: band {point.band} at {point.vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz", flush=True)
    return 1 / frequency


def settled_bias():
    run(bias_deck(), HERE, "bias")
    settled = read_wrdata(HERE / "bias.txt", ["vbp", "vbn_ring"])
    return Bias(float(settled["vbp"][-1]), float(settled["vbn_ring"][-1]))


def main():
    if not (HEADER and NETLIST):
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the netlist")
    clock = Clock()
    print(f"pfd: corner {CORNER or 'unnamed'}, {VDD} V, detector decks at a {STEP_LIMIT / PS:.1f} ps step limit",
          flush=True)

    # bias of the ring and the chain
    bias = settled_bias()
    print(f"pfd: vbp {bias.vbp:.4f} V, vbn_ring {bias.vbn:.4f} V", flush=True)
    clock.lap("bias")

    # find the 6.0 GHz lock point of the loaded oscillator
    runs = {}
    try:
        band, vctrl, _ = lock_point(HERE, HEADER, NETLIST, VDD, TARGET, found=runs)
    except (SimulationError, ValueError) as error:
        raise SimulationError(f"no {TARGET / 1e9:.1f} GHz lock point at corner {CORNER}: {error}") from None
    point, frequency = Point(band, vctrl), runs[(band, vctrl)]
    print(f"pfd: band {point.band} at {point.vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz", flush=True)
    tvco = 1 / frequency
    clock.lap("lock point")

    # Send the long steps that the feedback leads before those that the reference leads, so that no
    # long pulse of the other sign follows while the chain recovers.
    long_steps = [p * PS for p in LONG_STEPS]
    if max(long_steps) < 2.0 * tvco:
        long_steps.append(FAR * tvco)
    coarse = [p * PS for p in NEAR_STEPS] + [-p for p in long_steps] + long_steps
    steps = simulate_steps(coarse, "coarse", bias, point, tvco)
    t_rst = pm.reset_delay(steps)
    window = pm.window_width(steps, 2.0 * tvco)
    clock.lap("coarse steps")

    # bracket the near and clip edges on each side
    reach = pm.lock_window(steps)
    offset = pm.gate_delay(steps, 250 * PS)
    near_edges = [sign * (found + k * 2.5 * PS) for sign, found in ((1, reach.up), (-1, reach.dn)) for k in (1, 2, 3)]
    clip_edges = [sign * (window[side] + offset[side] - t_rst + k * PS)
                  for side, sign in ((1, -1), (0, 1)) for k in CLIP_OFFSETS]
    fine = near_edges + clip_edges
    steps += simulate_steps(fine, "fine", bias, point, tvco)
    clock.lap("fine steps")

    # clip point at the band ends, at the same control voltage
    # The ring period grows almost linearly with the band code, so each run is sized from the
    # line through the lock band and the bands already run at this vctrl.
    clip = pm.clip_point(window, t_rst)
    ratios = [clip / tvco]
    frequencies = {point.band: frequency}
    for band in EDGE_BANDS:
        edge_point = Point(band, point.vctrl)
        period = ring_period(edge_point, f"osc_band{band}_lock", band_period(frequencies, band))
        frequencies[band] = 1 / period
        ends = simulate_steps([-FAR * period, FAR * period], f"band{band}", bias, edge_point, period)
        edge_window = pm.window_width(ends, 2.0 * period)
        edge_clip = pm.clip_point(edge_window, t_rst)
        print(f"pfd: band {band}: T_vco {period / PS:.1f} ps, dt {(edge_clip + t_rst) / PS:.1f} ps, "
              f"clip {edge_clip / PS:.1f} ps, {edge_clip / period:.3f} T_vco", flush=True)
        ratios.append(edge_clip / period)
    clock.lap("band ends")

    reach = pm.lock_window(steps)
    offset = pm.gate_delay(steps, 250 * PS)
    flag_errors = pm.clip_errors(steps, window, GUARD, offset) + pm.near_errors(steps)
    dt = (window.up + window.dn) / 2
    figures = {
        "band": point.band,
        "vctrl_v": point.vctrl,
        "vbn_ring_v": bias.vbn,
        "tvco_ps": tvco / PS,
        "t_rst_ps": t_rst / PS,
        "dt_ps": dt / PS,
        "dt_skew_ps": abs(window.up - window.dn) / PS,
        "clip_ps": clip / PS,
        "clip_over_tvco": clip / tvco,
        "clip_ratio_min": min(ratios),
        "clip_ratio_max": max(ratios),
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
    clock.lap("whole bench", clock.start)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(restarts_line())
    print(cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
