"""Cold starts and logic cases of the RTL closed around the loop model"""

import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
HARNESS = ROOT / "tests" / "cocotb"
TOPLEVEL = "niara_logic"
MODULE = "closed_loop"
LOCK_LIMIT_US = 20.0
ACQUIRE_TIMEOUT = 2000


class ColdStartError(Exception):
    """A case could not be run to a verdict."""


def corner_cases(corner):
    """Cold-start cases for one corner: three words, and the end-band cases at ss and ff."""
    cases = [
        {"name": "ni16", "ni": 16, "frac": 0},
        {"name": "ni20_1_64", "ni": 20, "frac": 1024, "dither": True},
        {"name": "ni24", "ni": 24, "frac": 0},
    ]
    if corner == "ss":
        cases += [
            {"name": "ni24_band0_at_6ghz", "ni": 24, "frac": 0, "band_edge": {"band": 0, "hz": 6.0e9}},
            {"name": "ni24_band0_10pct_short", "ni": 24, "frac": 0, "expect": "cal_fail",
             "band_edge": {"band": 0, "hz": 6.0e9 / 1.1}},
        ]
    elif corner == "ff":
        cases += [
            {"name": "ni16_band15_at_4ghz", "ni": 16, "frac": 0, "band_edge": {"band": 15, "hz": 4.0e9}},
            {"name": "ni16_band15_10pct_long", "ni": 16, "frac": 0, "expect": "cal_fail",
             "band_edge": {"band": 15, "hz": 4.0e9 * 1.1}},
        ]
    for case in cases:
        case.setdefault("kind", "cold_start")
    return cases


def band_scale(fit, band, hz, volts=None):
    """Factor that puts an end band's far edge on hz: band 0's top or band 15's bottom of the window,
    or the band's frequency at a given control voltage."""
    if volts is None:
        volts = fit.vdd - 0.15 if band == 0 else 0.15
    return hz / float(fit.frequency(band, volts))


def scaled_fit(fit, case):
    """Copy of the fit with every band's frequencies scaled, for the end-band cases."""
    from niara.model import LoopFit

    edge = case.get("band_edge")
    if not edge:
        return fit
    volts = edge.get("vctrl")
    if volts == "vdd":
        volts = fit.vdd
    factor = band_scale(fit, int(edge["band"]), float(edge["hz"]), volts)
    data = json.loads(fit.to_json())
    for row in data["bands"].values():
        row[1] = [frequency * factor for frequency in row[1]]
    return LoopFit.from_json(json.dumps(data))


def typed_fit(path):
    """A typed parameter set: its fit, with a source for each number beside it."""
    from niara.model import LoopFit

    data = json.loads(Path(path).read_text())
    if "fit" not in data or "source" not in data:
        raise ColdStartError(f"{path} needs a fit and the source of its numbers")
    return LoopFit.from_json(json.dumps(data["fit"]))


def build(folder, rtl=RTL):
    """Compile the logic for Icarus under cocotb."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise ColdStartError(f"cocotb is not installed ({error})") from None
    runner = get_runner("icarus")
    sources = sorted(Path(rtl).glob("*.sv"))
    log = folder / "cocotb_build.log"
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=folder / "cocotb_build",
                     always=True, log_file=log)
    except (SystemExit, Exception) as error:
        text = log.read_text() if log.exists() else ""
        raise ColdStartError(f"the logic does not compile for cocotb: {error}\n{text}") from None
    return runner


def run_case(runner, fit, folder, case):
    """Run one case in its own simulator process and return its result."""
    name = case["name"]
    fit_path = folder / f"{name}.fit.json"
    case_path = folder / f"{name}.case.json"
    result_path = folder / f"{name}.result.json"
    fit_path.write_text(scaled_fit(fit, case).to_json())
    case_path.write_text(json.dumps(dict(case, fit=str(fit_path)), indent=1))
    result_path.unlink(missing_ok=True)

    environment = {
        "NIARA_CASE": str(case_path),
        "NIARA_RESULT": str(result_path),
        "COCOTB_RANDOM_SEED": "1",
    }
    log = folder / f"{name}.log"

    # the runner hands its own sys.path to the simulator's Python
    for path in (str(HARNESS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder / "cocotb_build",
                    test_dir=folder, extra_env=environment, results_xml=str(folder.resolve() / f"{name}.results.xml"),
                    log_file=log)
    except (SystemExit, Exception) as error:
        raise ColdStartError(f"{name}: the simulation failed ({error}), see {log}") from None
    if not result_path.exists():
        raise ColdStartError(f"{name}: the harness wrote no result, see {log}")
    result = json.loads(result_path.read_text())
    if "passed" not in result:
        raise ColdStartError(f"{name}: garbled result in {result_path}")
    return result


def run_cases(fit, folder, cases, report=print, rtl=RTL, keep_going=False):
    """Run cases against one fit; each result is printed as it comes. With keep_going, a case that
    cannot run is returned as failed, else it raises."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(folder, rtl)
    results = []
    for case in cases:
        begun = time.time()
        try:
            result = run_case(runner, fit, folder, dict(case, cycle_limit=case.get("cycle_limit", cycle_limit(case))))
        except ColdStartError as error:
            if not keep_going:
                raise
            result = {"name": case["name"], "passed": False, "reason": str(error), "error": "not run",
                      "ref_cycles": 0}
        result["seconds"] = time.time() - begun
        report(describe(result))
        results.append(result)
    return results


def cycle_limit(case):
    """Reference cycles after which a case is stopped undecided: a cold start with both acquire
    timeouts, then whatever the case runs after lock."""
    limit_us = float(case.get("lock_limit_us", LOCK_LIMIT_US))
    after = sum(int(case.get(key, 0)) for key in ("hold_cycles", "relock_cycles"))
    after += 8 * int(case.get("gap_periods", 0)) + (2000 if case.get("kind") == "search_gaps" else 0)
    return int(limit_us * 250) + 2 * ACQUIRE_TIMEOUT + 1000 + after


def describe(result):
    """One line for a case: verdict, timing and reason."""
    text = f"{result['name']}: {'PASS' if result['passed'] else 'FAIL'}"
    for key in ("lock_us", "cal_fail_cycles", "drop_cycles", "window_cycle_at_step", "lor_periods", "relock_us",
                "held_cycles", "gaps", "lor_events"):
        if key in result:
            text += f" {key}={result[key]:.3f}" if isinstance(result[key], float) else f" {key}={result[key]}"
    text += f" ({result['ref_cycles']} cycles, {result['seconds']:.1f} s)"
    if result["reason"]:
        text += f": {result['reason']}"
    if result.get("kind") == "cold_start" and "events_us" in result:
        phases, steps = timing(result)
        text += "; " + ", ".join(f"{name} {value:.2f}" for name, value in phases.items()) + " us"
        text += "; steps " + " ".join(f"{step['band']}:{step['count']}" for step in steps)
        if "calibration" in result:
            text += "; calibration " + " ".join(f"{key} {value}" for key, value in result["calibration"].items())
    return text


def timing(result):
    """Start-up phases of one cold start in microseconds from reset release."""
    events = result["events_us"]
    start = events["reset_release"]
    names = {"enable": "preset", "bias_up": "ring_start", "preset": "preset_en", "search": "search",
             "calibrate": "preset_high", "calibrated": "preset_high_end", "acquire": "acquire", "lock": "lock",
             "cal_fail": "cal_fail"}
    phases = {name: events[event] - start for name, event in names.items() if event in events}
    steps = [dict(step, start_us=step["start_us"] - start, end_us=step["end_us"] - start)
             for step in result["steps"]]
    return phases, steps


def cold_start(fit, folder, cases, report=print):
    """Run cold starts at one corner's fit and return the results, with their timing, per case."""
    results = run_cases(fit, folder, cases, report)
    for result in results:
        if result.get("error"):
            raise ColdStartError(f"{result['name']}: {result['reason']}")
        result["phases_us"], result["steps_us"] = timing(result)
    return results


def slowest_lock(results):
    """Slowest lock time over the cases that must lock, in microseconds. A late lock is returned for
    the limit to judge; a lock case without a lock time, or a cal_fail case that failed, raises."""
    times = []
    for result in results:
        if result.get("expect", "lock") == "lock":
            if "lock_us" not in result:
                raise ColdStartError(f"{result['name']} has no lock time: {result.get('reason', '')}")
            times.append(result["lock_us"])
        elif not result["passed"]:
            raise ColdStartError(f"{result['name']}: {result['reason']}")
    if not times:
        raise ColdStartError("no case that must lock")
    return max(times)


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Cold starts of the logic around the loop model")
    parser.add_argument("fit", help="typed parameter set (tests/cases/model_*.json) or a LoopFit JSON file")
    parser.add_argument("--cases", default="tt", help="corner whose cold-start cases to run (tt, ss or ff)")
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args()

    # read the fit
    from niara.model import LoopFit

    text = Path(arguments.fit).read_text()
    fit = typed_fit(arguments.fit) if '"source"' in text else LoopFit.from_json(text)
    print(f"cold starts: {fit.corner} fit from {arguments.fit}, {arguments.cases} cases", flush=True)

    # run and report
    results = cold_start(fit, arguments.out, corner_cases(arguments.cases),
                         report=lambda line: print(line, flush=True))
    failed = [result["name"] for result in results if not result["passed"]]
    try:
        print(f"slowest lock {slowest_lock(results):.2f} us")
    except ColdStartError as error:
        print(f"no slowest lock: {error}")
    print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.exit(main())
