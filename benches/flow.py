#!/usr/bin/env python3
"""NIARA logic flow bench"""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "niara_logic.sdc"
DERATE = 0.05
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# Time one corner alone, on parasitics extracted from the routed layout.
TIMING_SCRIPT = """\
read_db {odb}
foreach library {{{libraries}}} {{ read_liberty $library }}
read_sdc {sdc}
set_propagated_clock [all_clocks]

# extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}

# derate both ways
set_timing_derate -early {early}
set_timing_derate -late {late}

set_cmd_units -time ns
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

puts "niara setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "niara hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"

# count and measure the logic cells, fillers left out
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {{
    set master [$instance getMaster]
    if {{[$master isFiller]}} {{ continue }}
    incr cells
    set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}}]
}}
set core [$block getCoreArea]
set core_area [expr {{double([$core dx]) * [$core dy] / $micron / $micron}}]
puts "niara cells $cells"
puts "niara area_um2 $area"
puts "niara utilisation_pct [expr {{100.0 * $area / $core_area}}]"
"""


def work_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "work" / "flow"


def flow_variable(name, work):
    """A variable of the flow's configuration, as the stock Makefile expands it."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    result = subprocess.run(["make", "-s", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                             f"WORK_HOME={work}", f"print-{name}"],
                            cwd=work, capture_output=True, text=True, check=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line.split(": ", 1)[1].split()
            if value:
                return value
    raise RuntimeError(f"the flow gives no {name}")


def route_violations(work):
    """Detailed routing's violation count, from its metrics and its log."""
    base = work / "logs" / "asap7" / "niara_logic" / "base"
    metrics = json.loads((base / "5_2_route.json").read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise RuntimeError("detailed routing's metrics give no violation count")

    # cross-check the last count that the router logged
    logged = re.findall(r"Number of violations = (\d+)", (base / "5_2_route.log").read_text())
    if not logged or int(logged[-1]) != count:
        raise RuntimeError(f"detailed routing logged {logged[-1:] or 'no count'} violations, "
                           f"its metrics {count}")
    return count


def time_corner(corner, work, odb):
    libraries = " ".join(flow_variable(CORNERS[corner], work))
    rules = flow_variable("RCX_RULES", work)[0]
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(odb=odb, libraries=libraries, sdc=SDC, rules=rules,
                                           spef=work / f"routed_{corner}.spef",
                                           early=1 - DERATE, late=1 + DERATE))
    log = work / f"timing_{corner}.log"
    with log.open("w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=work, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise RuntimeError(f"OpenSTA at the {corner} corner failed, see {log}")

    # read every figure, and refuse a slack that no path set
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "cells", "area_um2", "utilisation_pct"):
        found = re.findall(rf"^niara {name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"the {corner} timing log gives no {name}")
        figures[name] = float(found[0])
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(figures[name]) < 1e3:
            raise RuntimeError(f"{name} at the {corner} corner is {figures[name]}: no path is timed")
    return figures


def main():
    begun = time.time()
    work = work_folder()
    orfs = work / "orfs"

    # run the stock flow to routing
    print("flow bench: running the flow", flush=True)
    result = subprocess.run([sys.executable, str(FLOW_DIR / "run_flow.py"), str(orfs)])
    if result.returncode != 0:
        print("flow bench: the flow failed")
        return 1

    odb = orfs / "results" / "asap7" / "niara_logic" / "base" / "5_2_route.odb"
    if not odb.is_file():
        print(f"flow bench: no routed database {odb}")
        return 1

    try:
        violations = route_violations(orfs)
        print(f"flow bench: {violations} routing violations", flush=True)

        corners = {}
        for corner in CORNERS:
            print(f"flow bench: timing the {corner} corner", flush=True)
            corners[corner] = time_corner(corner, orfs, odb)
            print(f"flow bench: {corner} setup {corners[corner]['setup_slack_ns']:.4f} ns, "
                  f"hold {corners[corner]['hold_slack_ns']:.4f} ns", flush=True)
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"flow bench: {error}")
        return 1

    slow = corners["slow"]
    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in corners.values()):.4f}")
    print(f"violations = {violations}")
    print(f"area_um2 = {slow['area_um2']:.2f}")
    print(f"cells = {slow['cells']:.0f}")
    print(f"utilisation_pct = {slow['utilisation_pct']:.1f}")
    print(f"flow bench: done in {time.time() - begun:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
