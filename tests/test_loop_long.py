"""Tests of the long settling run's hold and report"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from test_model import typed_fit  # noqa: E402

VDD = 0.7
LOCK_VCTRL = 0.35 + 0.1 * (6.0 - 5.795) / (6.43 - 5.795)


def test_hold_window_skips_the_settling():
    # four cycles at 50 ps, whose 8-cycle mean falls below 20 ps at cycle 9, then a 12 ps bump ending at cycle 60
    errors = np.zeros(100)
    errors[:4] = 50e-12
    errors[52:60] = -12e-12
    settle, hold, peak = bench.hold_window(errors)
    assert settle == 9
    assert hold == pytest.approx(12e-12)
    assert peak == 60


def test_hold_window_counts_settle_over_the_settling_length():
    # The settle cycle is counted over the first 40 cycles only, so a late excursion gives a hold, not None.
    errors = np.full(100, 1e-12)
    errors[:3] = 50e-12
    errors[70:78] = 30e-12
    settle, hold, peak = bench.hold_window(errors)
    assert settle is not None and settle < 40
    assert hold == pytest.approx(30e-12)
    assert peak == 78


def test_hold_window_unsettled():
    errors = np.full(100, 30e-12)
    settle, hold, peak = bench.hold_window(errors)
    assert settle is None and hold is None
    assert 8 <= peak <= 100


def square(time, edges, high_for):
    """Logic level that is high for high_for after each edge."""
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + high_for)] = VDD
    return level


def synthetic_run(errors, lock_at, acq_off_at):
    """Waves of a settling run whose divider trails the reference by the given errors."""
    reference = 1e-9 + bench.T_REF * np.arange(errors.size)
    divider = reference + errors
    time = np.arange(0.0, reference[-1] + 2e-9, 1e-12)
    waves = {"time": time, "ref": square(time, reference, bench.T_REF / 2),
             "div": square(time, divider, bench.T_REF / 2),
             "lock": np.where(time > reference[lock_at - 1] + 0.5e-9, VDD, 0.0),
             "acq_en": np.where(time > reference[acq_off_at - 1] + 0.5e-9, 0.0, VDD)}
    for name in ("preset", "bias_pd", "lor"):
        waves[name] = np.zeros_like(time)
    return {"waves": waves, "seconds": 1.0, "points": time.size, "boot": {"ps": 50, "acq_en": "1"},
            "start_error": 0.0}


def test_report_long_prints_both_holds(capsys):
    fit = typed_fit()
    run = bench.model.cycles(fit, 4, LOCK_VCTRL, bench.LONG_CYCLES, bench.N, dither=False, acq=True, trk=True,
                             start_error=bench.PHASE_STEP, acq_until=21 * bench.T_REF + 0.5e-9)
    settled = synthetic_run(np.asarray(run["errors"]), 21, 22)
    bench.report_long(settled, fit, 4, LOCK_VCTRL, VDD, None)
    out = capsys.readouterr().out
    print(out)
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith(" "))
    assert int(figures["flag_cycles"]) == 21
    assert int(figures["acq_off_cycle"]) == 22
    assert "long_hold_ps" in figures and "long_model_hold_ps" in figures
    assert float(figures["agreement_pct"]) < 5


def test_report_long_refuses_a_short_run():
    fit = typed_fit()
    settled = synthetic_run(np.full(60, 1e-12), 21, 22)
    with pytest.raises(SystemExit):
        bench.report_long(settled, fit, 4, LOCK_VCTRL, VDD, None)
