"""Start run of the loop bench: the first-edge stop"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 0.7


def divider_deck(levels, after, stop=5e-9):
    """A divider input from PWL corners, the first-edge latch and its stop condition."""
    corners = " ".join(f"{time:.4e} {level}" for time, level in levels)
    return f"""first-edge stop
vdiv div_clk 0 pwl({corners})
.model clock_adc adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p)
{bench.FIRST_EDGE_LATCH}
.tran 1p {stop:.4e} 0 2p
.control
{bench.first_edge_stop(after)}
run
wrdata divider.txt v(div_clk)
.endc
.end
"""


def run(tmp_path, levels, after):
    assert shutil.which("ngspice"), "ngspice is not installed, so the first-edge stop cannot be run"
    waves, log, _, _ = bench.simulate(tmp_path, "divider", divider_deck(levels, after), ("div",), first_edge=True)
    rising = bench.loop_measure.crossings(waves["time"], waves["div"], VDD / 2)
    return waves["time"][-1], rising


def test_divider_resting_high_is_not_an_edge(tmp_path):
    print("divider high from time zero, falling at 1 ns and rising at 2 ns")
    end, rising = run(tmp_path, [(0, VDD), (1e-9, VDD), (1.02e-9, 0), (2e-9, 0), (2.02e-9, VDD)], 0.1e-9)
    assert rising.size == 1 and rising[0] == pytest.approx(2.01e-9, abs=1e-12)
    assert end == pytest.approx(rising[0] + 22e-12, abs=4e-12)


def test_divider_resting_low_stops_after_the_read_time(tmp_path):
    print("divider rising at 0.5 ns, run held to 3 ns")
    end, rising = run(tmp_path, [(0, 0), (0.5e-9, 0), (0.52e-9, VDD), (1.5e-9, VDD), (1.52e-9, 0)], 3e-9)
    assert rising.size == 1 and rising[0] == pytest.approx(0.51e-9, abs=1e-12)
    assert end == pytest.approx(3e-9, abs=3e-12)


def test_divider_that_never_rises_runs_to_the_stop_time(tmp_path):
    print("divider low throughout")
    end, rising = run(tmp_path, [(0, 0), (5e-9, 0)], 0.1e-9)
    assert rising.size == 0
    assert end == pytest.approx(5e-9)
