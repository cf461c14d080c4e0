"""Logic benches"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ["mash111_tb", "lock_detect_tb", "acq_switch_tb", "loop_logic_tb"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)

REF_PERIOD = 4e-9
FIRST_EDGE = 13e-9


def run(command, **kwargs):
    print("$", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **kwargs)
    print(result.stdout, result.stderr, sep="", flush=True)
    return result


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed, so the logic check cannot run"
    return path


def ref_edge(time):
    """Number of the rising reference edge at a time, counted from reset release."""
    return round((time - FIRST_EDGE) / REF_PERIOD) + 1


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        found[name] = float(value)
    return found


@pytest.mark.parametrize("bench", BENCHES)
def test_unit_bench(bench):
    require("iverilog")
    require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{bench}.vvp"

    # compile
    source = ROOT / "tests" / "rtl" / f"{bench}.sv"
    built = run(["iverilog", "-g2012", "-I", source.parent, "-o", image, "-s", bench,
                 *SOURCES, source])
    assert built.returncode == 0, f"{bench} does not compile"

    # run and read the final count
    result = run(["vvp", "-n", image], timeout=600)
    assert result.returncode == 0, f"{bench} exited with {result.returncode}"
    counts = SUMMARY.findall(result.stdout)
    assert counts, f"{bench} printed no pass and fail count"
    passed, failed = (int(value) for value in counts[-1])
    assert passed > 0 and failed == 0, f"{bench}: {passed} passed, {failed} failed"


def test_figures_parser():
    text = "lock_rise = 5.30095E-08\nratio_min = 24\nnoise line\n"
    assert figures(text) == {"lock_rise": 5.30095e-08, "ratio_min": 24.0}
    assert ref_edge(5.30095e-08) == 11
    assert ref_edge(FIRST_EDGE) == 1
    with pytest.raises(ValueError):
        figures("lock_rise = garbled\n")


def test_cosim_smoke():
    require("iverilog")
    require("ngspice")
    BUILD.mkdir(parents=True, exist_ok=True)

    # compile the top as the Makefile does
    built = run(["iverilog", "-g2012", "-o", BUILD / "loop_logic.vvp", "-s", "loop_logic",
                 *SOURCES])
    assert built.returncode == 0, "loop_logic does not compile"

    # run the deck
    result = run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], timeout=600)
    assert result.returncode == 0, "ngspice failed"
    found = figures(result.stdout)
    names = ["ratio_min", "ratio_max", "lock_rise", "acq_fall", "lock_fall", "acq_rise",
             "relock", "trk_min", "clk_en_min"]
    missing = [name for name in names if name not in found]
    assert not missing, f"deck printed no {missing}, so the run did not finish"

    # check ratio and pump control
    assert found["ratio_min"] == 24 and found["ratio_max"] == 24
    assert found["trk_min"] > 0.6 and found["clk_en_min"] > 0.6

    # Preload 8 puts lock on edge 11. A preload read LSB first (1) would give edge 18.
    assert ref_edge(found["lock_rise"]) == 11
    assert ref_edge(found["acq_fall"]) == 12
    assert ref_edge(found["lock_fall"]) == 40
    assert ref_edge(found["acq_rise"]) == 41
    assert ref_edge(found["relock"]) == 60
