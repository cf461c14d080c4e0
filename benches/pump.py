#!/usr/bin/env python3
# Charge-pump bench

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from niara import pump_measure as pm  # noqa: E402
from niara import spice  # noqa: E402
from niara.calibration import REFERENCE_CODE  # noqa: E402

POINTS = 5
EDGE = 20e-12
QUIET = (0.2e-9, 0.7e-9)
FIRST = 1e-9
LEAD = 0.3e-9
# name, width, drives up, drives dn, wait after the pulse for the output tail
SHAPES = [
    ("up_long", 1e-9, True, False, 2e-9),
    ("dn_long", 1e-9, False, True, 2e-9),
    ("up_short", 100e-12, True, False, 1.5e-9),
    ("dn_short", 100e-12, False, True, 1.5e-9),
    ("both", 30e-12, True, True, 1.5e-9),
]

# Time points from the settling that the charges read. A charge is an integral over its settling, not
# one crossing time, so 50 points over each settling are enough.
POINTS_PER_SETTLE = 50
# The output current settles within 2 % of its new level 45 to 57 ps after each input edge, so the
# grid source puts a time point every 1 ps from 10 ps before the edge to 80 ps after it.
SWITCH_SETTLE = 50e-12
GRID = SWITCH_SETTLE / POINTS_PER_SETTLE
GRID_SPAN = (10e-12, 80e-12)
# Between edges the windows read the output's tail, which follows the shorter pulses for 1.5 ns, so
# the step limit there is 30 ps.
STEP = min(wait for *_, wait in SHAPES) / POINTS_PER_SETTLE


def schedule(shapes, first, lead):
    # each charge window opens lead before its pulse and closes once the tail has died out
    pulses, start = [], first
    for name, width, up, dn, wait in shapes:
        stop = start + width + EDGE + wait
        pulses.append((name, start, width, up, dn, (start - lead, stop)))
        start = stop + lead
    return pulses, pulses[-1][-1][1]


PULSES, STOP = schedule(SHAPES, FIRST, LEAD)
# smallest and largest codes that the calibration chooses at the corners and passive crossings, and the reference
CODES = (2, REFERENCE_CODE, 11)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|unable to find definition|unknown model", re.I | re.M)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"pump: run me through signoff ({', '.join(missing)} not set)")
    return {name: os.environ[name] for name in names}


def pwl(pulses, use, vdd):
    points = [(0.0, 0.0)]
    for _, start, width, *drive, _ in pulses:
        if drive[use]:
            points += [(start, 0.0), (start + EDGE, vdd), (start + width, vdd), (start + width + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def circuit(env, up_wave, dn_wave, en_level):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "",
        ".subckt drive_inv a y vdd vss",
        "np y a vdd vdd pmos_lvt nfin=3 l=21n",
        "nn y a vss vss nmos_lvt nfin=2 l=21n",
        ".ends",
        ".subckt drive_big a y vdd vss",
        "np y a vdd vdd pmos_lvt nfin=12 l=21n",
        "nn y a vss vss nmos_lvt nfin=8 l=21n",
        ".ends",
        "",
        "vsupply vdd 0 {vdd}",
        "xbias 0 0 vbn vbp vpreset vdd 0 bias",
        "nfoot vfoot vbn 0 0 nmos_slvt nfin=24 l=42n",
        "vfoot vfoot 0 {vdd/2}",
        "",
        "* pump current code",
        "xdac q0 q1 q2 q3 vbp vbn_cp vdd 0 pump_dac",
    ]
    lines += [f"vq{bit} q{bit} 0 {{q{bit}v}}" for bit in range(4)]
    lines += [
        "",
        f"vupin upin 0 {up_wave}",
        f"vdnin dnin 0 {dn_wave}",
        f"venin enin 0 {en_level:.4g}",
    ]
    # one driver chain per input and pump, as the PFD and logic give each pump its own
    for pump, last in (("trk", "drive_inv"), ("acq", "drive_big")):
        for signal in ("up", "dn", "en"):
            lines += [
                f"r{signal}{pump} {signal}in {signal}{pump}0 1k",
                f"c{signal}{pump} {signal}{pump}0 0 1f",
                f"cw{signal}{pump} {signal}{pump}0 0 {{cwire}}",
                f"x{signal}{pump}1 {signal}{pump}0 {signal}{pump}1 vdd 0 drive_inv",
                f"c{signal}{pump}1 {signal}{pump}1 0 1f",
                f"cw{signal}{pump}1 {signal}{pump}1 0 {{cwire}}",
                f"x{signal}{pump}2 {signal}{pump}1 {signal}{pump} vdd 0 {last}",
            ]
    lines += [
        "",
        "xtrk uptrk dntrk entrk vbn_cp vbp outtrk vdd 0 chargepump",
        "vtrk outtrk 0 {vout}",
        "xacq upacq dnacq enacq vbn_cp vbp outacq vdd 0 chargepump_acq",
        "vacq outacq 0 {vout}",
        f".param vout={vdd / 2:.4g}",
        " ".join([".param"] + [f"q{bit}v={vdd if (REFERENCE_CODE >> bit) & 1 else 0:.4g}" for bit in range(4)]),
        ".option method=trap",
    ]
    return lines


def window(vdd):
    low, high = 0.15, vdd - 0.15
    return [low + k * (high - low) / (POINTS - 1) for k in range(POINTS)]


def time_grid(pulses):
    before, after = GRID_SPAN
    count = round((before + after) / GRID) + 1
    times = set()
    for _, start, width, *_ in pulses:
        for edge in (start, start + width):
            times.update(round(edge - before + k * GRID, 13) for k in range(count))
    points = [(t, 1e-3 * (k % 2)) for k, t in enumerate(sorted(times))]
    return "pwl(" + " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")"


def code_levels(code, vdd):
    # alterparam takes one parameter a command
    return [f"alterparam q{bit}v={vdd if (code >> bit) & 1 else 0:.4g}" for bit in range(4)]


def pulse_deck(env, levels, folder):
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["NIARA pump bench, charge per pulse over the control window"]
    lines += circuit(env, pwl(PULSES, 0, vdd), pwl(PULSES, 1, vdd), vdd)

    # The breakpoints of this source, which drives only its own resistor, put the time points of the
    # switching, while the spans between edges run at the step limit.
    lines += ["", f"vgrid grid 0 {time_grid(PULSES)}", "rgrid grid 0 1k"]
    lines += [".control", "set num_threads=1"]
    for code in CODES:
        for k, level in enumerate(levels):
            lines += code_levels(code, vdd) + [f"alterparam vout={level:.5g}", "reset",
                      f"tran 1p {STOP:.4e} 0 {STEP:.4g}", f"wrdata {folder}/pulse{code}_{k}.txt i(vtrk) i(vacq)",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_deck(env, levels, folder):
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["NIARA pump bench, parked output current"]
    lines += circuit(env, f"{vdd:.4g}", f"{vdd:.4g}", 0.0)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    lines += [".control", "set num_threads=1"]
    for code in CODES:
        lines += code_levels(code, vdd) + ["reset"]
        for source in ("vtrk", "vacq"):
            lines += [f"dc {source} {levels[0]:.5g} {levels[-1]:.5g} {step:.5g}",
                      f"wrdata {folder}/leak{code}_{source}.txt i({source})", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=spice.environment())
    output = log.read_text(errors="replace")
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        sys.exit(f"pump: {name} failed ({found.group(0).strip() if found else f'exit {done.returncode}'}); see {log}")
    spice.count_restarts(output, str(log))


def code_figures(folder, levels, code):
    out = {}
    for pump, column in (("trk", "i(vtrk)"), ("acq", "i(vacq)")):
        rows = []
        for k, level in enumerate(levels):
            data = pm.read_columns(folder / f"pulse{code}_{k}.txt", ["i(vtrk)", "i(vacq)"])
            q = {name: pm.pulse_charge(data["time"], data[column], span, QUIET)
                 for name, _, _, _, _, span in PULSES}
            rows.append((level, q))
        middle = rows[len(rows) // 2][1]
        out[f"{pump}_i_up_ua"] = middle["up_long"] / 1e-9 * 1e6
        out[f"{pump}_i_dn_ua"] = -middle["dn_long"] / 1e-9 * 1e6
        currents = [q["up_long"] / 1e-9 for _, q in rows] + [-q["dn_long"] / 1e-9 for _, q in rows]
        out[f"{pump}_i_min_ua"] = min(currents) * 1e6
        out[f"{pump}_i_max_ua"] = max(currents) * 1e6
        out[f"{pump}_mismatch_pct"] = abs(pm.worst(pm.mismatch_pct(q["up_long"], q["dn_long"]) for _, q in rows))
        out[f"{pump}_short_mismatch_pct"] = abs(pm.worst(pm.mismatch_pct(q["up_short"], q["dn_short"])
                                                         for _, q in rows))
        out[f"{pump}_lock_charge_fc"] = abs(pm.worst(q["both"] for _, q in rows)) * 1e15
        out[f"{pump}_lock_offset_ps"] = abs(pm.worst(pm.lock_offset(q["both"], q["up_long"], q["dn_long"], 1e-9)
                                                     for _, q in rows)) * 1e12
        sweep = pm.read_sweep(folder / f"leak{code}_v{pump}.txt", [f"i(v{pump})"])
        out[f"{pump}_leak_na"] = abs(pm.worst(sweep[f"i(v{pump})"])) * 1e9
        out[f"{pump}_currents"] = currents
        for level, q in rows:
            print(f"  code {code} {pump} vctrl {level:.3f} V: up {q['up_long'] / 1e-9 * 1e6:.2f} uA, "
                  f"down {-q['dn_long'] / 1e-9 * 1e6:.2f} uA, "
                  f"mismatch {pm.mismatch_pct(q['up_long'], q['dn_long']):+.3f} %, "
                  f"short {pm.mismatch_pct(q['up_short'], q['dn_short']):+.2f} %, "
                  f"both {q['both'] * 1e15:+.3f} fC "
                  f"({pm.lock_offset(q['both'], q['up_long'], q['dn_long'], 1e-9) * 1e12:+.2f} ps)")

    # acquisition over tracking, up and down at every level
    ratios = pm.current_ratios(out.pop("acq_currents"), out.pop("trk_currents"))
    out["acq_ratio_min"] = float(ratios.min())
    out["acq_ratio_max"] = float(ratios.max())
    return out


# figures judged by a row take the worst code, the currents are those of the reference code
WORST = ("mismatch_pct", "short_mismatch_pct", "lock_charge_fc", "lock_offset_ps", "leak_na")


def figures(folder, levels):
    by_code = {code: code_figures(folder, levels, code) for code in CODES}
    out = dict(by_code[REFERENCE_CODE])
    for name in out:
        values = [by_code[code][name] for code in CODES]
        if name.endswith(WORST):
            out[name] = max(values)
        elif name == "acq_ratio_min":
            out[name] = min(values)
        elif name == "acq_ratio_max":
            out[name] = max(values)
    for code in CODES:
        if code != REFERENCE_CODE:
            out.update({f"{name}_code{code}": value for name, value in by_code[code].items()})
    return out


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    levels = window(float(env["SIGNOFF_VDD"]))
    began = time.time()

    print(f"pump: codes {', '.join(str(code) for code in CODES)}, pulses at vctrl "
          f"{', '.join(f'{v:.3f}' for v in levels)} V", flush=True)
    run(pulse_deck(env, levels, folder), folder, "pulses")
    print(f"pump: pulses done in {time.time() - began:.0f} s; parked sweep", flush=True)
    run(leak_deck(env, levels, folder), folder, "leak")

    for name, value in figures(folder, levels).items():
        print(f"{name} = {value:.6g}")
    print(spice.restarts_line())
    print(spice.cpu_line())
    print(f"pump: done in {time.time() - began:.0f} s", flush=True)


if __name__ == "__main__":
    main()
