#!/usr/bin/env python3
"""Area estimate by block"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from margins import rst_table  # noqa: E402
from netlist_compare import read_subckts  # noqa: E402

FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
GATE_LENGTH = 21e-9
OVERHEAD = 2.0
CAP_FINS = 100
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "m": 1e-3}
TOP = "niara_analog"
ROOT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"

CAP_DECK = """MOS capacitor density
.include {models}
vg g 0 dc {vdd} ac 1
N1 0 g 0 0 nmos_lvt nfin={fins} l=21n
.control
ac lin 1 1meg 1meg
let cgate = -imag(i(vg))/(2*pi*1e6)
print cgate
.endc
.end
"""


def number(text):
    """A SPICE number, with rscale, cscale and cwire at their typical values."""
    text = text.strip("{}").lower().replace("*rscale", "").replace("*cscale", "")
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnukm]?)", text)
    if not match:
        raise SystemExit(f"can't read the value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def gate_capacitance(spiceinit, vdd):
    """Gate capacitance of one fin of a 21 nm nmos_lvt in inversion, from an AC run at tt."""
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "cap.sp"
        deck.write_text(CAP_DECK.format(models=ROOT_MODELS / "7nm_TT.pm", vdd=vdd, fins=CAP_FINS))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                env={"SPICE_USERINIT_DIR": str(spiceinit), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    match = re.search(r"cgate\s*=\s*([0-9.eE+-]+)", result.stdout)
    if result.returncode or not match:
        raise SystemExit(f"the MOS capacitor run failed:\n{result.stdout}\n{result.stderr}")
    return float(match.group(1)) / CAP_FINS


def leaf_area(lines, density):
    """FinFET and capacitor area of one subcircuit's own devices, in square metres."""
    fins = capacitors = 0.0
    for words in lines:
        kind = words[0][0].lower()
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if kind in "nm" and "nfin" in params:
            gates = round(number(params["l"]) / GATE_LENGTH)
            fins += int(params["nfin"]) * FIN_PITCH * (gates + 1) * GATE_PITCH
        elif kind == "c" and "cwire" not in words[3]:
            capacitors += number(words[3]) / density
    return OVERHEAD * fins, OVERHEAD * capacitors


def blocks(subckts, name, counts, scale=1):
    """Instances of each leaf under a subcircuit, walking the hand-written levels."""
    for words in subckts[name][1]:
        if words[0][0].lower() == "x":
            cell = next(word for word in reversed(words[1:]) if "=" not in word).lower()
            counts[cell] += scale
            blocks(subckts, cell, counts, scale)


def main():
    parser = argparse.ArgumentParser(description="area of the analog top by block, as an rst table")
    parser.add_argument("--spiceinit", type=Path, required=True,
                        help="folder of the .spiceinit that loads the OSDI models (a signoff run's spice/)")
    parser.add_argument("--logic-um2", type=float, help="the logic's core area from the flow")
    parser.add_argument("--logic-run", default="", help="the run that gave the logic's area")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()

    # measure the MOS capacitor's density
    print("measuring the MOS capacitor", file=sys.stderr, flush=True)
    per_fin = gate_capacitance(args.spiceinit, args.vdd)
    density = per_fin / (FIN_PITCH * (1 + 1) * GATE_PITCH)
    print(f"gate capacitance {per_fin * 1e15:.4f} fF a fin, {density * 1e3:.1f} fF/um2 drawn", file=sys.stderr)

    # count the leaves of the analog top
    paths = sorted((ROOT / "build" / "xschem").glob("*.spice")) + sorted((ROOT / "spice").glob("*.sp"))
    subckts = read_subckts(paths)
    counts = defaultdict(int)
    blocks(subckts, TOP, counts)

    rows = []
    total_fin = total_cap = 0.0
    for cell in sorted(counts):
        own = [words for words in subckts[cell][1] if words[0][0].lower() != "x"]
        fin, cap = leaf_area(own, density)
        if fin == 0 and cap == 0:
            continue
        fin *= counts[cell]
        cap *= counts[cell]
        total_fin += fin
        total_cap += cap
        rows.append((cell, str(counts[cell]), f"{fin * 1e12:.1f}", f"{cap * 1e12:.1f}", f"{(fin + cap) * 1e12:.1f}"))
    rows.append(("analog, total", "", f"{total_fin * 1e12:.1f}", f"{total_cap * 1e12:.1f}",
                 f"{(total_fin + total_cap) * 1e12:.1f}"))
    if args.logic_um2:
        rows.append((f"logic (flow core{', ' + args.logic_run if args.logic_run else ''})", "", "", "",
                     f"{args.logic_um2:.1f}"))
        rows.append(("IP, total", "", "", "", f"{(total_fin + total_cap) * 1e12 + args.logic_um2:.1f}"))

    # rst simple table
    header = ("Block", "Instances", "FinFETs (um2)", "Capacitors (um2)", "Total (um2)")
    print(f".. Written by tools/area.py: FinFETs at {FIN_PITCH * 1e9:.0f} nm fin pitch and {GATE_PITCH * 1e9:.0f} nm "
          f"gate pitch, capacitors at {density * 1e3:.1f} fF/um2 ({per_fin * 1e15:.4f} fF a fin, nmos_lvt at "
          f"{args.vdd} V, tt), both times {OVERHEAD:g} for wells, contacts and spacing.")
    print()
    rst_table(header, rows)


if __name__ == "__main__":
    main()
