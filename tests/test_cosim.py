"""Logic co-simulation in ngspice"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
WRAPPER = ROOT / "benches" / "niara_logic_cosim.sv"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
PARAMETERS = {"NI": 24, "MANUAL_BAND": 4, "LOCK_PRELOAD": 8}

REF_PERIOD = 4e-9
FIRST_EDGE = 1e-9


def run(command, **kwargs):
    print("$", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **kwargs)
    print(result.stdout, result.stderr, sep="", flush=True)
    return result


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed, so the co-simulation check cannot run"
    return path


def ref_edge(time):
    """Number of the rising reference edge at a time, the first edge being 1."""
    return round((time - FIRST_EDGE) / REF_PERIOD) + 1


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        found[name] = float(value)
    return found


def test_figures_parser():
    text = "lock_rise = 4.10095E-08\nratio_min = 24\nnoise line\n"
    assert figures(text) == {"lock_rise": 4.10095e-08, "ratio_min": 24.0}
    assert ref_edge(4.10095e-08) == 11
    assert ref_edge(FIRST_EDGE) == 1
    with pytest.raises(ValueError):
        figures("lock_rise = garbled\n")


def test_cosim_smoke():
    require("iverilog")
    require("ngspice")
    BUILD.mkdir(parents=True, exist_ok=True)

    # compile the wrapper and the top as the loop bench does
    command = ["iverilog", "-g2012", "-o", BUILD / "niara_logic_cosim.vvp", "-s", "niara_logic_cosim"]
    command += [f"-Pniara_logic_cosim.{key}={value}" for key, value in PARAMETERS.items()]
    built = run(command + [WRAPPER, *SOURCES])
    assert built.returncode == 0, "niara_logic_cosim does not compile"

    # run the deck
    result = run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], timeout=600)
    assert result.returncode == 0, "ngspice failed"
    assert "boot done" in result.stdout, "the wrapper printed no boot message"
    assert "refused" not in result.stdout, "the logic refused a register write"
    found = figures(result.stdout)
    names = ["ratio_min", "ratio_max", "band_min", "band_max", "acq_start", "lock_rise", "acq_fall", "lock_fall",
             "acq_rise", "relock", "trk_min", "clk_en_min", "held_max", "pd_max", "lor_max"]
    missing = [name for name in names if name not in found]
    assert not missing, f"deck printed no {missing}, so the run did not finish"

    # Ratio 24 reversed would read 3, band 4 reversed would read 2.
    assert found["ratio_min"] == 24 and found["ratio_max"] == 24
    assert found["band_min"] == 4 and found["band_max"] == 4

    # acquire before the first reference edge, with preset and power-down released
    assert found["acq_start"] > 0.6
    assert found["trk_min"] > 0.6 and found["clk_en_min"] > 0.6
    assert found["held_max"] < 0.1 and found["pd_max"] < 0.1 and found["lor_max"] < 0.1

    # Preload 8 puts lock on edge 11. A preload read LSB first (1) would give edge 18.
    assert ref_edge(found["lock_rise"]) == 11
    assert ref_edge(found["acq_fall"]) == 11

    # near drops for 8 cycles from edge 38, and acquisition returns with the lock count cleared
    assert ref_edge(found["lock_fall"]) == 44
    assert ref_edge(found["acq_rise"]) == 44
    assert ref_edge(found["relock"]) == 64
