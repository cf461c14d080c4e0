"""Tests of the logic bench runner"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

BODIES = {
    "passing_tb": 'check(1, "one"); check(1, "two"); summary();',
    "failing_tb": 'check(1, "one"); check(0, "two"); check(0, "three"); summary();',
    "silent_tb": '$display("no count");',
    "crashing_tb": 'check(1, "one"); $fatal(1, "stop");',
    "broken_tb": 'check(1, "one") summary();',
    "hanging_tb": 'check(1, "one"); forever #1000 ;',
}


def write_bench(folder, name):
    source = folder / f"{name}.sv"
    source.write_text(f"`timescale 1ps/1ps\nmodule {name};\n    `include \"checks.svh\"\n"
                      f"    initial begin\n        {BODIES[name]}\n        $finish;\n    end\nendmodule\n")
    return source


@pytest.fixture(scope="module")
def tools():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed, so the runner can't be tested"


@pytest.mark.parametrize("name, expected", [("passing_tb", 0), ("failing_tb", 2), ("silent_tb", 1),
                                            ("crashing_tb", 1), ("broken_tb", 1), ("hanging_tb", 1)])
def test_runner_counts_failures(tools, tmp_path, name, expected):
    source = write_bench(tmp_path, name)
    count, _ = logic_bench.bench(source, [], tmp_path, seconds=5)
    assert count == expected
