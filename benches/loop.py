#!/usr/bin/env python3
"""NIARA loop bench"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from niara import loop_measure, spice  # noqa: E402
from niara.oscillator import lock_point, vco_frequency  # noqa: E402
from niara.phase_measure import min_phase_pct  # noqa: E402

N = 24
F_REF = 250e6
F_TARGET = N * F_REF
T_REF = 1 / F_REF
PHASE_STEP = 50e-12
EDGE = 20e-12
SETTLE_LIMIT = 20e-12
START_ERROR_LIMIT = 0.1
LOCK_PRELOAD = 8
CYCLES = 32
LEVELS = ("pfd", "vco", "mmd")


def environment():
    """Corner, supply and the files that signoff hands to a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"loop: {missing} is not set; run this bench through signoff") from None
    return folder, header, netlist, vdd, os.environ.get("SIGNOFF_CORNER", "tt")


def deck(header, netlist, band, vctrl, rest, stop, data, reference_delay=None, reset_held=False):
    """The loop deck: analog top in transistors, logic through d_cosim, bench drivers and loads."""
    lines = ["NIARA loop at N = 24", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / (level + '.sp')}" for level in LEVELS]
    lines.append(f".include {ROOT / 'spice' / 'niara_analog.sp'}")

    # bench driver between the logic and the IP
    lines += [
        ".subckt bench_driver a y vdd vss",
        "Nbp1 m a vdd vdd pmos_lvt nfin=2 l=21n",
        "Nbn1 m a vss vss nmos_lvt nfin=2 l=21n",
        "Nbp2 y m vdd vdd pmos_lvt nfin=4 l=21n",
        "Nbn2 y m vss vss nmos_lvt nfin=4 l=21n",
        ".ends bench_driver",
    ]

    # supplies: the IP alone on vdd_ip
    lines += ["vip vdd_ip 0 {vdd}", "vbench vdd_b 0 {vdd}"]

    # reference through a source impedance and a receiver
    if reference_delay is None:
        lines.append("vref ref_src 0 0")
    else:
        lines.append(f"vref ref_src 0 pulse(0 {{vdd}} {reference_delay:.6e} {EDGE:.3e} {EDGE:.3e} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})")
    lines += ["rref ref_src ref_in 200", "cref ref_in 0 1f", "xref_rx ref_in ref vdd_b 0 bench_driver"]

    # reset with a falling edge, so the logic's asynchronous resets fire, released at 0.5 ns unless held
    release = "" if reset_held else " 0.5n 0 0.52n {vdd}"
    reset = "vrst rst_a 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0" + release + ")"
    lines.append(reset)

    # logic
    ni = [(N >> bit) & 1 for bit in range(4, -1, -1)]
    preload = [(LOCK_PRELOAD >> bit) & 1 for bit in range(3, -1, -1)]
    constants = ["d_one" if bit else "d_zero" for bit in ni] + ["d_zero"] * 17 + ["d_one" if bit else "d_zero" for bit in preload]
    lines += [
        "aclocks [ref div_clk] [d_ref d_div] clock_adc",
        "aflags [rst_a clip near] [d_rst d_clip d_near] data_adc",
        "aone d_one logic_one",
        "azero d_zero logic_zero",
        f"alogic [d_ref d_div d_rst d_clip d_near {' '.join(constants)}] "
        "[d_r4 d_r3 d_r2 d_r1 d_r0 d_acq d_trk d_lock d_clken] null loop_logic",
        "aout [d_r4 d_r3 d_r2 d_r1 d_r0 d_acq d_trk d_lock d_clken] [r4 r3 r2 r1 r0 acq_a trk_a lock clken_a] logic_dac",
        f".model loop_logic d_cosim simulation=\"ivlng\" sim_args=[\"{ROOT / 'build' / 'rtl' / 'loop_logic.vvp'}\"] delay=1p",
        ".model clock_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model data_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)",
        ".model logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)",
        ".model logic_one d_pullup",
        ".model logic_zero d_pulldown",
    ]
    for bit in range(5):
        lines.append(f"xdrive_r{bit} r{bit} p{bit} vdd_b 0 bench_driver")
    for source, port in (("acq_a", "acq_en"), ("trk_a", "trk_en"), ("clken_a", "clk_en")):
        lines.append(f"xdrive_{port} {source} {port} vdd_b 0 bench_driver")

    # band code and static controls
    for bit in range(4):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines += [f"vband{bit} band{bit}_a 0 {level}", f"xdrive_b{bit} band{bit}_a b{bit} vdd_b 0 bench_driver"]
    lines += ["vpreset preset_a 0 0", "xdrive_preset preset_a preset vdd_b 0 bench_driver",
              "vpd pd_a 0 0", "xdrive_pd pd_a pd vdd_b 0 bench_driver"]

    # the IP, its output load and the logic's input loads
    lines += [
        "xip ref p0 p1 p2 p3 p4 b0 b1 b2 b3 acq_en trk_en clk_en preset pd div_clk clip near clk_out vctrl vdd_ip 0 niara_analog",
        "cload clk_out 0 20f",
        "cdiv_in div_clk 0 1f",
        "cflag_in clip 0 0.5f",
        "cnear_in near 0 0.5f",
    ]

    # start at the locked control voltage
    lines.append(f".ic v(vctrl)={vctrl:.6f} v(xip.xlf.c1)={vctrl:.6f} v(xip.vco_p)=0 v(xip.vco_n)={{vdd}}")
    for node, value in sorted(rest.items()):
        if node != "xlf.c1":
            lines.append(f".ic v(xip.{node})={value:.6f}")
    lines += [
        ".option method=gear",
        f".tran 1p {stop:.6e} 0 2p",
        ".control",
        "run",
        "rusage traniter trantime tranpoints",
        f"wrdata {data} v(ref) v(div_clk) v(xip.vco_p) v(clk_out) v(vctrl) v(acq_en) v(lock) i(vip)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


COLUMNS = ("ref", "div", "vco", "clk_out", "vctrl", "acq_en", "lock", "i_vdd")


def simulate(folder, name, text, minutes=60):
    """Run one deck and return its waveforms, wall time and time points."""
    start = time.monotonic()
    log = spice.run(text, folder, name, minutes)
    seconds = time.monotonic() - start
    waves = spice.read_wrdata(Path(folder) / f"{name}.txt", COLUMNS)
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    return waves, seconds, int(points[1]) if points else len(waves["time"])


REST = """NIARA blocks at rest, {part}
.include {header}
.include {netlist}
.include {root}/spice/pfd.sp
.include {root}/spice/mmd.sp
vip vdd 0 {{vdd}}
vctl vctrl 0 {vctrl:.6f}
vlow low 0 0
vhigh high 0 {{vdd}}
{body}
.control
{analysis}
.endc
.end
"""

OPERATING_POINT = "op\nprint all"

# The PFD has no operating point at ff, so it settles from zero with its bias held instead.
SETTLE = "set filetype=ascii\ntran 1p 4n 3.99n uic\nwrite {raw}"

# The divider's dynamic nodes need a shunt to ground to converge, which the pumps do not want.
REST_PARTS = (
    ("bias, pumps and filter",
     "xbias low vbn vbp vpreset vdd 0 bias\n"
     "xring_bias vbp vbn_ring vdd 0 ring_bias\n"
     "xcp_trk low low low vbn vbp vctrl vdd 0 chargepump\n"
     + "".join(f"xcp_acq{copy} low low low vbn vbp vctrl vdd 0 chargepump\n" for copy in range(1, 5))
     + "xlf vctrl low vpreset vdd 0 loop_filter\n"),
    ("divider",
     ".option rshunt=1e9\n"
     "xmmd low {ratio} div_clk vdd 0 mmd\n"),
)
PFD_PART = "vring vbn_ring 0 {vbn_ring:.6f}\nxpfd low low vctrl vbn_ring {bands} up dn up_trk dn_trk clip near vdd 0 pfd\n"
INNER = {"vbn", "vbp", "vpreset", "vbn_ring", "up", "dn", "up_trk", "dn_trk"}


def kept(name):
    return "#" not in name and (name.startswith("x") or name in INNER)


def rest_point(folder, header, netlist, band, vctrl):
    """Node voltages of every block but the ring and the output stage, at rest, as .ic values.

    The whole loop has no operating point that ngspice finds, so the loop's own operating point
    is solved with these nodes held, and they are released at the start of the transient.
    """
    bands = " ".join("high" if (band >> bit) & 1 else "low" for bit in range(4))
    ratio = " ".join("high" if (N >> bit) & 1 else "low" for bit in range(5))
    values = {}
    for index, (part, body) in enumerate(REST_PARTS):
        text = REST.format(part=part, header=header, netlist=netlist, root=ROOT, vctrl=vctrl,
                           body=body.format(ratio=ratio), analysis=OPERATING_POINT)
        log = spice.run_op(text, folder, f"rest{index}")
        found = {}
        for line in log.splitlines():
            match = re.match(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match and kept(match[1]):
                found[match[1]] = float(match[2])
        if not found:
            raise spice.SimulationError(f"the operating point of the {part} printed no node")
        values.update(found)

    # settle the PFD at the bias just found
    raw = Path(folder) / "rest_pfd.raw"
    text = REST.format(part="pfd", header=header, netlist=netlist, root=ROOT, vctrl=vctrl,
                       body=PFD_PART.format(vbn_ring=values["vbn_ring"], bands=bands),
                       analysis=SETTLE.format(raw=raw.name))
    spice.run(text, folder, "rest_pfd")
    settled = {name: value for name, value in spice.read_raw_last(raw).items() if kept(name) and name != "vbn_ring"}
    if not any(name.startswith("xpfd.") for name in settled):
        raise spice.SimulationError("the settled PFD wrote no node")
    values.update(settled)
    return values


def measure(waves, vdd, cycles):
    """Loop figures from the closed run."""
    t = waves["time"]
    reference = loop_measure.crossings(t, waves["ref"], vdd / 2)
    divider = loop_measure.crossings(t, waves["div"], vdd / 2)
    errors = loop_measure.phase_errors(reference, divider)[:cycles]
    settle = loop_measure.settle_cycles(errors, SETTLE_LIMIT)
    lock_rise = loop_measure.crossings(t, waves["lock"], vdd / 2)
    flag = loop_measure.flag_cycles(reference, lock_rise[0] if lock_rise.size else None)
    acq_fall = loop_measure.crossings(t, waves["acq_en"], vdd / 2, rising=False)
    return errors, settle, flag, acq_fall


def main():
    parser = argparse.ArgumentParser(description="NIARA loop bench")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    folder, header, netlist, vdd, corner = environment()
    print(f"loop bench at {corner}, {vdd} V", flush=True)

    # find the locked control voltage at this corner
    band, vctrl, slope = lock_point(folder, header, netlist, vdd)
    print(f"lock_band = {band}")
    print(f"lock_vctrl = {vctrl:.5f}")

    # time the first divider edge and the reference path, with the pumps parked
    probe = 1.0e-9
    stop = 8e-9
    for attempt in range(3):
        rest = rest_point(folder, header, netlist, band, vctrl)
        waves, seconds, points = simulate(folder, "loop_start",
                                          deck(header, netlist, band, vctrl, rest, stop, "loop_start.txt",
                                               reference_delay=probe, reset_held=True))
        start_frequency = vco_frequency(waves, vdd, after=2e-9)
        start_error = 100 * (start_frequency / F_TARGET - 1)
        print(f"start run at vctrl {vctrl:.5f} V: {start_frequency / 1e9:.5f} GHz, {start_error:+.4f} %", flush=True)
        if abs(start_error) < START_ERROR_LIMIT / 2:
            break
        vctrl -= start_error / 100 * F_TARGET / slope
    divider = loop_measure.crossings(waves["time"], waves["div"], vdd / 2)
    reference = loop_measure.crossings(waves["time"], waves["ref"], vdd / 2)
    if divider.size == 0 or reference.size == 0:
        raise spice.SimulationError("the start run shows no divider or reference edge")
    path = reference[0] - (probe + EDGE / 2)
    print(f"reference path delay {1e12 * path:.1f} ps, first divider edge at {1e9 * divider[0]:.4f} ns", flush=True)
    print(f"start_vctrl = {vctrl:.5f}")
    print(f"start_error_pct = {start_error:.4f}")
    if abs(start_error) > START_ERROR_LIMIT:
        raise SystemExit(f"loop: the start is {start_error:.3f} % off 6.0 GHz, over {START_ERROR_LIMIT} %")

    # close the loop with the reference 50 ps ahead of the divider at the PFD
    first = divider[0]
    while first - PHASE_STEP - path < 0.6e-9:
        first += N / start_frequency
    delay = first - PHASE_STEP - path - EDGE / 2
    stop = delay + (arguments.cycles + 0.5) * T_REF
    waves, seconds, points = simulate(folder, "loop", deck(header, netlist, band, vctrl, rest, stop, "loop.txt",
                                                           reference_delay=delay))
    print(f"closed run: {points} time points in {seconds:.0f} s, {1e3 * seconds / points:.2f} ms a point", flush=True)

    errors, settle, flag, acq_fall = measure(waves, vdd, arguments.cycles)
    print("phase error by cycle (ps): " + " ".join(f"{1e12 * error:.1f}" for error in errors), flush=True)
    if settle is None:
        raise SystemExit("loop: the phase error never settled below 20 ps")
    if flag is None:
        raise SystemExit("loop: the lock flag never rose")
    if acq_fall.size == 0 or acq_fall[-1] > waves["time"][-1] - 2 * T_REF:
        raise SystemExit("loop: acq_en did not fall inside the run")

    # output phases across the pump switch, and power in lock
    switch = acq_fall[-1]
    period = 1 / F_TARGET
    window = (switch - 3 * T_REF, min(switch + 3 * T_REF, waves["time"][-1]))
    phase = min_phase_pct(waves["time"], waves["clk_out"], vdd / 2, period, windows=[window])
    lock_window = (waves["time"][-1] - 4 * T_REF, waves["time"][-1])
    inside = (waves["time"] >= lock_window[0])
    power = -vdd * np.trapezoid(waves["i_vdd"][inside], waves["time"][inside]) / (lock_window[1] - lock_window[0])

    print(f"flag_cycles = {flag}")
    print(f"settle_cycles = {settle}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"min_phase_pct = {phase:.3f}")
    print(f"acq_fall_ns = {1e9 * switch:.3f}")
    print(f"seconds_per_point_ms = {1e3 * seconds / points:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"loop: {error}")
