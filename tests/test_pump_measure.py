"""Tests of the charge-pump measurements"""

from pathlib import Path

import numpy as np
import pytest

from niara import pump_measure as pm

CASES = Path(__file__).parent / "cases"


def square(level, start, width, idle=0.0, stop=10e-9, step=1e-12):
    t = np.arange(0, stop + step / 2, step)
    i = np.full_like(t, idle)
    i[(t >= start) & (t < start + width)] += level
    return t, i


def test_charge_of_a_known_pulse():
    t, i = square(25e-6, 2e-9, 1e-9)
    assert pm.charge(t, i, 1e-9, 5e-9) == pytest.approx(25e-15, rel=2e-3)


def test_pulse_charge_removes_the_idle_current():
    t, i = square(-100e-6, 4e-9, 1e-9, idle=2e-6)
    q = pm.pulse_charge(t, i, (3e-9, 7e-9), (0.5e-9, 1.5e-9))
    assert q == pytest.approx(-100e-15, rel=2e-3)


def test_mismatch_sign_follows_the_larger_current():
    assert pm.mismatch_pct(25.5e-15, -24.5e-15) == pytest.approx(4.0)
    assert pm.mismatch_pct(24.5e-15, -25.5e-15) == pytest.approx(-4.0)


def test_mismatch_refuses_swapped_charges():
    with pytest.raises(pm.MeasureError):
        pm.mismatch_pct(-25e-15, 25e-15)
    with pytest.raises(pm.MeasureError):
        pm.mismatch_pct(25e-15, 25e-15)


def test_lock_offset_is_net_charge_over_the_mean_current():
    offset = pm.lock_offset(0.03e-15, 10.1e-15, -9.9e-15, 1e-9)
    print("offset", offset)
    assert offset == pytest.approx(3e-12)
    assert pm.lock_offset(-0.03e-15, 10e-15, -10e-15, 1e-9) == pytest.approx(-3e-12)


def test_lock_offset_refuses_bad_charges():
    with pytest.raises(pm.MeasureError):
        pm.lock_offset(0.03e-15, -10e-15, 10e-15, 1e-9)
    with pytest.raises(pm.MeasureError):
        pm.lock_offset(0.03e-15, 10e-15, -10e-15, 0.0)
    with pytest.raises(pm.MeasureError):
        pm.lock_offset(float("nan"), 10e-15, -10e-15, 1e-9)


def test_worst_keeps_sign_in_either_order():
    assert pm.worst([0.3, -1.2, 0.9]) == -1.2
    assert pm.worst([-1.2, 0.3, 0.9]) == -1.2
    assert pm.worst([1.5, -0.2]) == 1.5
    assert pm.worst([-0.2, 1.5]) == 1.5


def test_worst_refuses_empty_and_nan():
    with pytest.raises(pm.MeasureError):
        pm.worst([])
    with pytest.raises(pm.MeasureError):
        pm.worst([1.0, float("nan")])


def test_window_outside_the_run_is_refused():
    t, i = square(1e-6, 1e-9, 1e-9, stop=3e-9)
    with pytest.raises(pm.MeasureError):
        pm.charge(t, i, 2e-9, 4e-9)


def test_read_columns_of_a_wrdata_file():
    data = pm.read_columns(CASES / "pump_wrdata.txt", ["i(vtrk)", "i(vacq)"])
    assert data["time"][-1] == pytest.approx(3e-9)
    assert data["i(vtrk)"][1] == pytest.approx(25e-6)
    assert data["i(vacq)"][1] == pytest.approx(-100e-6)


def test_read_columns_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(pm.MeasureError):
        pm.read_columns(CASES / "pump_garbled.txt", ["i(vtrk)", "i(vacq)"])
    with pytest.raises(pm.MeasureError):
        pm.read_columns(CASES / "pump_wrdata.txt", ["i(vtrk)"])
    with pytest.raises(pm.MeasureError):
        pm.read_columns(tmp_path / "absent.txt", ["i(vtrk)"])


def test_current_ratios_known_values():
    ratios = pm.current_ratios([100e-6, 96e-6], [25e-6, 25e-6])
    print("ratios", ratios)
    assert ratios == pytest.approx([4.0, 3.84])
    assert pm.current_ratios([25e-6], [100e-6]) == pytest.approx([0.25])


def test_current_ratios_refuse_bad_input():
    with pytest.raises(pm.MeasureError):
        pm.current_ratios([100e-6], [25e-6, 25e-6])
    with pytest.raises(pm.MeasureError):
        pm.current_ratios([100e-6], [-25e-6])
    with pytest.raises(pm.MeasureError):
        pm.current_ratios([float("nan")], [25e-6])
    with pytest.raises(pm.MeasureError):
        pm.current_ratios([], [])


def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("pump_bench", Path(__file__).parent.parent / "benches" / "pump.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_schedule_keeps_each_pulse_inside_its_own_window():
    bench = load_bench()
    print("stop", bench.STOP)
    assert bench.QUIET[1] <= bench.PULSES[0][-1][0]
    for (_, start, width, _, _, (low, high)), following in zip(bench.PULSES, bench.PULSES[1:] + [None]):
        assert low < start and start + width + bench.EDGE < high
        if following:
            assert high <= following[-1][0] + 1e-15
    assert bench.PULSES[-1][-1][1] == pytest.approx(bench.STOP)


def test_time_grid_covers_every_input_edge():
    bench = load_bench()
    text = bench.time_grid(bench.PULSES)
    values = [float(v) for v in text[len("pwl("):-1].split()]
    times = np.array(values[0::2])
    print("grid points", times.size)
    assert np.all(np.diff(times) > 0.99 * bench.GRID)
    before, after = bench.GRID_SPAN
    for _, start, width, *_ in bench.PULSES:
        for edge in (start, start + width):
            near = times[(times >= edge - before - 1e-15) & (times <= edge + after + 1e-15)]
            assert np.all(np.diff(near) < 1.01 * bench.GRID)
            assert near.size >= round((before + after) / bench.GRID)
