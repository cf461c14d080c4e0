#!/usr/bin/env python3
"""NIARA logic through the ORFS flow"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
STAGES = ["synth", "floorplan", "place", "cts", "grt", "droute"]
RESULTS = "results/asap7/niara_logic/base"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="folder for the flow's results, logs and reports")
    parser.add_argument("--config", type=Path, default=FLOW_DIR / "config.mk")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Use two threads at most, as on CI's two cores, so that a run here costs what it costs there.
    cores = min(2, len(os.sched_getaffinity(0)))

    # Let idle OpenMP threads sleep. Their default spin took global placement from 4 s to
    # 98 s of CPU time while other benches shared the cores.
    # Yosys's abc can hang under a long TMPDIR, so keep it short.
    environment = dict(os.environ, OMP_WAIT_POLICY="PASSIVE", TMPDIR="/tmp")

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={args.config.resolve()}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]

    # Stop at the detailed-routed database, because filler cells change neither the timing nor
    # the routing.
    targets = {stage: stage for stage in STAGES}
    targets["droute"] = f"{work}/{RESULTS}/5_2_route.odb"

    for stage in STAGES:
        print(f"flow: {stage} on {cores} cores", flush=True)
        log = work / f"make_{stage}.log"
        with log.open("w") as output:
            result = subprocess.run(command + [targets[stage]], cwd=work, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print(f"flow: {stage} failed (exit {result.returncode}), see {log}", flush=True)
            print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:]))
            return 1

    print(f"flow: routed in {work}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
