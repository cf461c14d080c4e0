"""Tests of the oscillator bench's point selection"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from niara import vco_measure as vm

BENCH = Path(__file__).resolve().parent.parent / "benches" / "vco.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("vco_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def s_curve(band, vctrl):
    """GHz: bands 9 % apart, 40 % tuning with a slow start and a flat top."""
    shape = 1.0 / (1.0 + np.exp(-(vctrl - 0.3) / 0.06))
    return 9.5 / 1.09**band * (0.75 + 0.4 * shape)


def fake_ngspice(bench, monkeypatch, tmp_path, model=s_curve, settle=None):
    """Replace ngspice by the model: a point returns its frequency if its transient holds eight periods."""
    runs = []

    def run(text, folder, name):
        stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran")]
        runs.append((name, len(stops), sum(stops)))

    def measure(folder, band, index, vdd, stop):
        vctrl = bench.window(vdd)[index]
        freq = model(band, vctrl) * 1e9
        needed = (bench.SKIP_PERIODS + bench.AVERAGE_PERIODS + 0.2) / freq
        if stop < needed:
            raise ValueError(f"only {int(stop * freq)} whole periods")
        return freq, 1e-3 * freq / 6e9

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench, "measure", measure)
    for name, value in dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n",
                            SIGNOFF_VDD="0.7", SIGNOFF_CORNER="tt").items():
        monkeypatch.setenv(name, value)
    return runs


def printed(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def full_sweep(bench, model=s_curve):
    """Figures of the earlier bench, which ran every point of every band."""
    points = bench.window(0.7)
    tuning = vm.curves([(band, v, model(band, v)) for band in bench.BANDS for v in points])
    edges = vm.band_edges(tuning)
    band, vctrl, slope, _ = vm.lock_point(tuning, bench.TARGET_GHZ, 0.35)
    v, f = tuning[band]
    return {"f_low_ghz": min(low for low, _ in edges.values()),
            "f_high_ghz": max(high for _, high in edges.values()),
            "overlap_pct": vm.worst(vm.seam_overlaps(tuning))[0],
            "kvco_ghz_per_v": slope,
            "kvco_bottom_ghz_per_v": (f[1] - f[0]) / (v[1] - v[0]),
            "kvco_top_ghz_per_v": (f[-1] - f[-2]) / (v[-1] - v[-2]),
            "lock_band": band, "lock_vctrl": vctrl}


def test_sparse_sweep_gives_the_full_sweep_figures(monkeypatch, tmp_path, capsys):
    bench = load_bench()
    runs = fake_ngspice(bench, monkeypatch, tmp_path)
    bench.main()
    out = capsys.readouterr().out
    print(out)
    figures, expected = printed(out), full_sweep(bench)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name
    count = sum(points for _, points, _ in runs)
    print("runs", runs, "points", count)
    assert count < 16 * 3
    assert "running longer" not in out and "sweeping every point" not in out


def test_lock_band_on_either_side_of_the_middle(monkeypatch, tmp_path, capsys):
    # scaled by 1.02, band 6 meets 6.0 GHz just above mid-window; by 0.985, band 5 just below
    for scale in (1.02, 0.985):
        bench = load_bench()
        model = lambda band, vctrl, scale=scale: scale * s_curve(band, vctrl)  # noqa: E731
        fake_ngspice(bench, monkeypatch, tmp_path, model)
        bench.main()
        figures, expected = printed(capsys.readouterr().out), full_sweep(bench, model)
        print("scale", scale, "lock", figures["lock_band"], figures["lock_vctrl"], "expected", expected["lock_vctrl"])
        assert figures["lock_band"] == expected["lock_band"]
        assert figures["lock_vctrl"] == pytest.approx(expected["lock_vctrl"], abs=2e-4)
        assert figures["kvco_ghz_per_v"] == pytest.approx(expected["kvco_ghz_per_v"], rel=1e-3)


def test_crossing_bands_fall_back_to_every_point(monkeypatch, tmp_path, capsys):
    # band 4 drops below band 5 at mid-window, so only a full sweep gives the earlier figures
    def model(band, vctrl):
        return s_curve(band, vctrl) * (0.9 if band == 4 and abs(vctrl - 0.35) < 1e-6 else 1.0)

    bench = load_bench()
    runs = fake_ngspice(bench, monkeypatch, tmp_path, model)
    bench.main()
    out = capsys.readouterr().out
    print(out)
    assert "sweeping every point" in out
    assert sum(points for _, points, _ in runs) == 16 * 7
    figures = printed(out)
    for name, value in full_sweep(bench, model).items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name


def test_short_run_is_rerun_longer_then_fails(monkeypatch, tmp_path, capsys):
    bench = load_bench()
    runs = fake_ngspice(bench, monkeypatch, tmp_path, lambda band, vctrl: 0.1 * s_curve(band, vctrl))
    with pytest.raises(ValueError):
        bench.main()
    print(runs)
    assert [name for name, _, _ in runs] == ["vco_b15", "vco_b15_again1", "vco_b15_again2"]
    assert runs[1][2] == pytest.approx(2 * runs[0][2], rel=1e-3)
    assert runs[2][2] == pytest.approx(4 * runs[0][2], rel=1e-3)

    bench = load_bench()
    runs = fake_ngspice(bench, monkeypatch, tmp_path, lambda band, vctrl: 0.6 * s_curve(band, vctrl))
    bench.main()
    assert "band 15 point 0" in capsys.readouterr().out
    assert [name for name, _, _ in runs][:3] == ["vco_b15", "vco_b15_again1", "vco_b15_top"]


def test_guessed_periods_shorten_the_runs(monkeypatch, tmp_path, capsys):
    bench = load_bench()
    runs = fake_ngspice(bench, monkeypatch, tmp_path)
    bench.main()
    guessed = sum(stop for _, _, stop in runs)

    bench = load_bench()
    monkeypatch.setattr(bench, "period_guess", bench.period_bound)
    bounded = fake_ngspice(bench, monkeypatch, tmp_path)
    bench.main()
    out = capsys.readouterr().out
    print("guessed", guessed, "bounded", sum(stop for _, _, stop in bounded))
    assert "running longer" not in out
    assert guessed < 0.97 * sum(stop for _, _, stop in bounded)


def test_step_limit_follows_the_guessed_period():
    bench = load_bench()
    guess = 1 / 6e9
    print("steps a guessed period", guess / bench.step_limit(3, guess))
    assert guess / bench.step_limit(3, guess) == pytest.approx(bench.STEPS_PER_PERIOD * bench.GUESS_EXCESS)

    # the slowest band is held to the steps of SLOWEST_BAND_HZ whatever its guess
    slowest = bench.BANDS[-1]
    step = bench.step_limit(slowest, 1 / bench.FIRST_GUESS_HZ)
    print("slowest band step", step)
    assert step == pytest.approx(1 / (bench.SLOWEST_BAND_HZ * bench.STEPS_PER_PERIOD))


def test_sweep_reports_its_fewest_steps_a_period(monkeypatch, tmp_path, capsys):
    bench = load_bench()
    fake_ngspice(bench, monkeypatch, tmp_path)
    bench.main()
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("fewest steps a period"))
    print(line)
    assert float(line.split(":")[1].split(",")[0]) > 0
    assert "retry_guard_restarts = " in out
