"""Jitter estimate against the ISF kick count"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from niara import calibration, model, model_fit, noise  # noqa: E402


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def estimate(run, out, kicks):
    """One jitter estimate on a model bench run's fit, header and netlist, with its own kick count."""
    fit = model.LoopFit.from_json((run / "model_fit.json").read_text())
    (band, vctrl), = model_fit.case_points(fit, [noise.F_OUT], fit.vpreset)
    code = None
    if fit.pump_codes:
        code = calibration.code_for(float(fit.frequency(band, fit.vpreset)),
                                    float(fit.frequency(band, fit.vpreset_high)), 20)
    folder = out / f"kicks{kicks}"
    began = time.monotonic()
    total, table = noise.jitter(folder, run / "header.spice", run / "cells.spice", fit.vdd, fit, model=model,
                                point=(band, vctrl), code=code, workers=1, kicks=kicks)
    parts = {row["source"]: row["jitter_ps"] for row in table}
    return kicks, total, parts, time.monotonic() - began


def main():
    parser = argparse.ArgumentParser(description="jitter estimate against the ISF kick count")
    parser.add_argument("run", type=Path, help="model bench run folder with model_fit.json, header.spice, cells.spice")
    parser.add_argument("out", type=Path, help="folder for the estimates")
    parser.add_argument("--kicks", type=int, nargs="+", default=[20, 16, 12, 10, 8])
    parser.add_argument("--workers", type=int, default=1)
    arguments = parser.parse_args()

    # run one estimate a kick count
    began = cpu_seconds()
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        jobs = [pool.submit(estimate, arguments.run, arguments.out, kicks)
                for kicks in arguments.kicks]
        results = [job.result() for job in jobs]

    # report the table
    print("kicks, total ps, ring ps, ring bias ps, wall s")
    for kicks, total, parts, seconds in results:
        print(f"{kicks}, {total:.3f}, {parts['ring']:.3f}, {parts['ring bias']:.3f}, {seconds:.0f}", flush=True)
    print(f"cpu seconds, all estimates: {cpu_seconds() - began:.0f}")


if __name__ == "__main__":
    main()
