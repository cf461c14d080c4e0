#!/usr/bin/env python3
"""NIARA logic bench"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from niara import coldstart, logic_measure  # noqa: E402

RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
BANDS = ROOT / "tests" / "cases" / "vco_bands_tt.csv"
MODEL_FIT = ROOT / "tests" / "cases" / "model_tt.json"
# Every testbench ends by its own cycle count. No wall-clock limit is set here, because a
# loaded machine made one fail, and the bench's own time-out in signoff catches a hang.
COMPILE_SECONDS = None
RUN_SECONDS = None
RESET_BENCH = "niara_reset_tb"
TOP_BENCH = "niara_logic_tb"
HOLD_CYCLES = 10000
F_ONE = 65536

# closed-loop cases against the model with the typed tt parameter set
# Lock is declared at the end of a 64-cycle clip window, so the early step
# lands about 5 cycles into a window and the late one about 45.
MODEL_CASES = [
    {"name": "hold_20_1_64", "kind": "fractional_hold", "ni": 20, "frac": F_ONE // 64, "dither": True,
     "hold_cycles": HOLD_CYCLES},
    {"name": "hold_16_1_256", "kind": "fractional_hold", "ni": 16, "frac": F_ONE // 256, "dither": True,
     "hold_cycles": HOLD_CYCLES},
    {"name": "hold_23_255_256", "kind": "fractional_hold", "ni": 23, "frac": F_ONE * 255 // 256, "dither": True,
     "hold_cycles": HOLD_CYCLES},
    {"name": "hold_20_1_4_no_dither", "kind": "fractional_hold", "ni": 20, "frac": F_ONE // 4,
     "hold_cycles": HOLD_CYCLES},
    {"name": "hold_20_3_4_no_dither", "kind": "fractional_hold", "ni": 20, "frac": F_ONE * 3 // 4,
     "hold_cycles": HOLD_CYCLES},
    {"name": "hold_24_integer", "kind": "fractional_hold", "ni": 24, "frac": 0, "hold_cycles": HOLD_CYCLES},
    {"name": "step_0p5_percent_early", "kind": "frequency_step", "ni": 20, "frac": F_ONE // 64, "dither": True,
     "step": 0.005, "drop_cycles": 64, "settle_cycles": 512},
    {"name": "step_0p5_percent_late", "kind": "frequency_step", "ni": 20, "frac": F_ONE // 64, "dither": True,
     "step": 0.005, "drop_cycles": 64, "settle_cycles": 552},
    {"name": "cal_fail_short_band_table", "kind": "cold_start", "ni": 24, "frac": 0, "expect": "cal_fail",
     "band_edge": {"band": 0, "hz": 6.0e9 / 1.1, "vctrl": "vdd"}},
    {"name": "reference_gap_in_lock", "kind": "reference_gap", "ni": 20, "frac": F_ONE // 64, "dither": True,
     "gap_periods": 12},
    {"name": "search_gaps_24", "kind": "search_gaps", "ni": 24, "frac": 0, "gap_periods": 12},
    {"name": "retune_16_to_24", "kind": "retune", "ni": 16, "frac": 0, "retune_ni": 24,
     "relock_cycles": 5000},
    {"name": "cold_start_20_1_64", "kind": "cold_start", "ni": 20, "frac": F_ONE // 64, "dither": True},
]


def arguments():
    """The work folder, and the one testbench to run when --only names it."""
    words = sys.argv[1:]
    only = None
    if "--only" in words:
        at = words.index("--only")
        if at + 1 >= len(words):
            raise SystemExit("logic: --only needs a testbench name")
        only = words[at + 1]
        del words[at:at + 2]
    return folder(words), only


def folder(words):
    if words:
        return Path(words[0]).resolve()
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("logic: give a work folder or run this bench through signoff") from None


def run(command, log, seconds):
    """Run a command into a log file; returns (output, return code, timed out)."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True,
                                text=True, timeout=seconds)
        output, code, late = result.stdout + result.stderr, result.returncode, False
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        code, late = -1, True
    log.write_text(output)
    return output, code, late


def bench(source, sources, work, seconds=RUN_SECONDS):
    """Compile and run one self-checking bench; returns (failures, output)."""
    name = source.stem
    image = work / f"{name}.vvp"

    # compile
    built, code, late = run(["iverilog", "-g2012", "-I", BENCHES, "-o", image, "-s", name,
                             *sources, source], work / f"{name}.compile.log", COMPILE_SECONDS)
    if code != 0 or late or not image.exists():
        print(built.rstrip(), flush=True)
        print(f"{name}: does not compile", flush=True)
        return 1, ""

    # run
    begun = time.time()
    output, code, late = run(["vvp", "-n", image, f"+bands={BANDS}"], work / f"{name}.log", seconds)
    count, reason = logic_measure.failures(output, code, late)
    for line in output.splitlines():
        if "FAIL" in line:
            print(f"{name}: {line.strip()}", flush=True)
    state = f"{count} failed" + (f" ({reason})" if reason else "")
    print(f"{name}: {state} in {time.time() - begun:.0f} s", flush=True)
    return count, output


def model_cases(work):
    """Run the closed-loop cases; returns (failures, loss-of-reference latencies)."""
    try:
        fit = coldstart.typed_fit(MODEL_FIT)
        results = coldstart.run_cases(fit, work, MODEL_CASES,
                                      report=lambda line: print(f"model {line}", flush=True), keep_going=True)
    except Exception as error:
        print(f"model cases: could not run ({error})", flush=True)
        for case in MODEL_CASES:
            print(f"model {case['name']}: FAIL: not run", flush=True)
        return len(MODEL_CASES), []
    failed = sum(1 for result in results if not result["passed"])
    latencies = [result["lor_periods"] for result in results if "lor_periods" in result]
    print(f"model cases: {failed} of {len(results)} failed", flush=True)
    return failed, latencies


def main():
    work, only = arguments()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SystemExit(f"logic: {tool} is not installed")

    # collect the design and the benches
    benches = sorted(path.stem for path in BENCHES.glob("*_tb.sv"))
    support = sorted(path for path in BENCHES.glob("*.sv") if not path.stem.endswith("_tb"))
    sources = sorted(RTL.glob("*.sv")) + support

    # one testbench alone, for a planted fault that it catches
    if only is not None:
        if only not in benches:
            raise SystemExit(f"logic: tests/rtl/{only}.sv is missing")
        count, _ = bench(BENCHES / f"{only}.sv", sources, work)
        print(f"failures = {count}")
        return
    for needed in (TOP_BENCH, RESET_BENCH):
        if needed not in benches:
            raise SystemExit(f"logic: tests/rtl/{needed}.sv is missing")
    print(f"{len(benches)} benches over {len(sources)} sources", flush=True)

    # run every bench
    begun = time.time()
    total = 0
    outputs = {}
    for name in benches:
        print(f"{name}: running", flush=True)
        count, outputs[name] = bench(BENCHES / f"{name}.sv", sources, work)
        total += count

    # close the logic around the model
    print(f"model cases: {len(MODEL_CASES)} against {MODEL_FIT.relative_to(ROOT)}", flush=True)
    failed, latencies = model_cases(work / "cocotb")
    total += failed

    # read the two figures
    missing = []
    figures = {}
    for name, bench_name in (("unknown_outputs", RESET_BENCH), ("lor_periods", TOP_BENCH)):
        try:
            figures[name] = logic_measure.figure(outputs[bench_name], name)
        except logic_measure.MeasureError as error:
            missing.append(f"{bench_name}: {error}")

    # take the worst loss-of-reference latency of any bench that times it
    # The detector's own bench sweeps divider rates down to 120 MHz, below any the top bench reaches.
    if "lor_periods" in figures:
        latencies = [figures["lor_periods"]] + latencies
        for bench_name, text in outputs.items():
            if bench_name != TOP_BENCH and "lor_periods =" in text:
                latencies.append(logic_measure.figure(text, "lor_periods"))
        figures["lor_periods"] = logic_measure.worst(latencies)

    print(f"failures = {total}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"done in {time.time() - begun:.0f} s", flush=True)
    if missing:
        raise SystemExit("logic: " + "; ".join(missing))


if __name__ == "__main__":
    main()
