# Phase measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from niara import phase_measure as pm

CASES = Path(__file__).parent / "cases"
VDD = 0.7
MID = VDD / 2
PS = 1e-12


def clock(widths, first=0, edge=10 * PS, step=0.5 * PS, lead=50 * PS, high=VDD):
    """Trapezoid wave: alternating phase widths (seconds) at the mid level, starting at level first."""
    knots_t, knots_v = [0.0], [high * first]
    level = first
    t = lead
    for width in widths + [lead]:
        knots_t += [t - edge / 2, t + edge / 2]
        knots_v += [high * level, high * (1 - level)]
        level = 1 - level
        t += width
    time = np.arange(0.0, knots_t[-1], step)
    return time, np.interp(time, knots_t, knots_v)


def test_crossings_interpolated():
    time, volt = clock([40 * PS, 60 * PS, 40 * PS])
    at, direction = pm.crossings(time, volt, MID)
    assert np.allclose(at, np.array([50, 90, 150, 190]) * PS, atol=0.01 * PS)
    assert list(direction) == [1, -1, 1, -1]


def test_known_duty_and_phase():
    time, volt = clock([40 * PS, 60 * PS] * 5 + [40 * PS])
    worst = pm.worst_phase(time, volt, MID, 100 * PS)
    assert worst.pct == pytest.approx(40.0, abs=0.01)
    assert worst.level == 1
    assert pm.duty_pct(time, volt, MID) == pytest.approx(40.0, abs=0.01)


def test_short_low_phase():
    time, volt = clock([60 * PS, 40 * PS] * 5 + [60 * PS])
    worst = pm.worst_phase(time, volt, MID, 100 * PS)
    assert worst.pct == pytest.approx(40.0, abs=0.01)
    assert worst.level == 0
    assert pm.duty_pct(time, volt, MID) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("widths, start, level", [
    ([50, 50, 30, 70, 50, 35, 50], 150, 1),
    ([50, 50, 50, 35, 30, 70, 50], 235, 1),
    ([50, 50, 50, 30, 35, 50, 50], 200, 0),
    ([50, 50, 35, 50, 50, 30, 50], 285, 0),
])
def test_worst_pick_either_order(widths, start, level):
    time, volt = clock([w * PS for w in widths])
    worst = pm.worst_phase(time, volt, MID, 100 * PS)
    assert worst.pct == pytest.approx(30.0, abs=0.01)
    assert worst.start == pytest.approx(start * PS, abs=0.01 * PS)
    assert worst.level == level


def test_windows_exclude_outside_pulse():
    time, volt = clock([50 * PS, 50 * PS, 10 * PS, 90 * PS, 45 * PS, 55 * PS, 50 * PS])
    assert pm.min_phase_pct(time, volt, MID, 100 * PS) == pytest.approx(10.0, abs=0.01)
    inside = [(240 * PS, 500 * PS)]
    assert pm.min_phase_pct(time, volt, MID, 100 * PS, windows=inside) == pytest.approx(45.0, abs=0.01)


def test_runt_counted_with_band():
    time, volt = clock([50 * PS, 50 * PS, 50 * PS, 150 * PS, 50 * PS])
    runt_t = np.array([260, 265, 275, 280]) * PS
    bump = np.interp(time, runt_t, [0, 0.3, 0.3, 0], left=0, right=0)
    volt = volt + bump
    assert pm.min_phase_pct(time, volt, MID, 100 * PS) == pytest.approx(50.0, abs=0.01)
    worst = pm.worst_phase(time, volt, MID, 100 * PS, band=0.1)
    # 0.25 V is reached 4.17 ps into the 5 ps ramp on either side
    assert worst.pct == pytest.approx(100 * (280 - 260 - 2 * 5 * 0.25 / 0.3) / 100, abs=0.02)
    assert worst.level == 1


def test_runt_low_counted_with_band():
    time, volt = clock([50 * PS, 50 * PS, 50 * PS, 150 * PS, 50 * PS], first=1)
    dip_t = np.array([260, 265, 275, 280]) * PS
    volt = volt - np.interp(time, dip_t, [0, 0.3, 0.3, 0], left=0, right=0)
    worst = pm.worst_phase(time, volt, MID, 100 * PS, band=0.1)
    assert worst.level == 0
    assert worst.pct < 20


def test_edge_delay_known():
    time, source = clock([50 * PS, 50 * PS] * 4)
    _, target = clock([50 * PS, 50 * PS] * 4, lead=62 * PS)
    target = np.interp(time, _, target)
    assert pm.edge_delay(time, source, target, MID) == pytest.approx(12 * PS, abs=0.01 * PS)
    assert pm.edge_delay(time, source, target, MID, direction=-1) == pytest.approx(12 * PS, abs=0.01 * PS)


def test_low_phase_margins_known():
    # clock falls at 100, 200, 300 ps and rises at 150, 250, 350 ps; data edges at 120 and 330 ps
    time, clk = clock([50 * PS, 50 * PS] * 4)
    _, data = clock([210 * PS, 300 * PS], lead=120 * PS)
    data = np.interp(time, _, data)
    after, before = pm.low_phase_margins(time, clk, data, MID)
    assert after == pytest.approx(20 * PS, abs=0.01 * PS)
    assert before == pytest.approx(20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("edges, after, before", [
    ([110, 330], 10, 20),
    ([130, 310], 10, 20),
    ([120, 340], 20, 10),
    ([140, 320], 20, 10),
])
def test_low_phase_margins_worst_either_order(edges, after, before):
    time, clk = clock([50 * PS, 50 * PS] * 4)
    _, data = clock([(edges[1] - edges[0]) * PS, 300 * PS], lead=edges[0] * PS)
    data = np.interp(time, _, data)
    got = pm.low_phase_margins(time, clk, data, MID)
    assert got[0] == pytest.approx(after * PS, abs=0.01 * PS)
    assert got[1] == pytest.approx(before * PS, abs=0.01 * PS)


def test_low_phase_margins_negative_in_high_phase():
    # data edge 5 ps after a rising clock edge at 250 ps
    time, clk = clock([50 * PS, 50 * PS] * 4)
    _, data = clock([300 * PS], lead=255 * PS)
    data = np.interp(time, _, data)
    after, before = pm.low_phase_margins(time, clk, data, MID)
    assert before == pytest.approx(-5 * PS, abs=0.01 * PS)
    assert after == pytest.approx(-45 * PS, abs=0.01 * PS)


def test_mean_over_known():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert pm.mean_over(time, current, (5.5e-9, 9e-9)) == pytest.approx(3e-3, rel=1e-9)
    assert pm.mean_over(time, current) == pytest.approx(2e-3, rel=0.01)
    assert pm.mean_over(time, time, (2e-9, 4e-9)) == pytest.approx(3e-9, rel=1e-9)


def test_read_columns():
    columns = pm.read_columns(CASES / "phase_measure_wrdata.txt")
    assert list(columns) == ["time", "v(out)", "i(vdut)"]
    assert columns["v(out)"][1] == pytest.approx(0.35)
    assert columns["i(vdut)"][2] == pytest.approx(-3e-4)


@pytest.mark.parametrize("time, volt", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    ([0.0, 1.0, 2.0], ["a", "b", "c"]),
])
def test_garbled_waveform_raises(time, volt):
    with pytest.raises(ValueError):
        pm.min_phase_pct(time, volt, MID, 1.0)


@pytest.mark.parametrize("period", [0, -1e-10, math.nan, math.inf])
def test_bad_period_raises(period):
    time, volt = clock([40 * PS, 60 * PS, 40 * PS])
    with pytest.raises(ValueError):
        pm.min_phase_pct(time, volt, MID, period)


def test_flat_signal_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        pm.min_phase_pct(time, np.zeros_like(time), MID, 1e-10)
    with pytest.raises(ValueError):
        pm.duty_pct(time, np.zeros_like(time), MID)
    with pytest.raises(ValueError):
        pm.edge_delay(time, np.zeros_like(time), np.zeros_like(time), MID)


def test_bad_windows_raise():
    time, volt = clock([40 * PS, 60 * PS, 40 * PS])
    with pytest.raises(ValueError):
        pm.min_phase_pct(time, volt, MID, 1e-10, windows=[])
    with pytest.raises(ValueError):
        pm.min_phase_pct(time, volt, MID, 1e-10, windows=[(2e-10, 1e-10)])
    with pytest.raises(ValueError):
        pm.mean_over(time, volt, (0, 1))


def test_bad_files_raise():
    with pytest.raises(ValueError):
        pm.read_columns(CASES / "phase_measure_garbled.txt")
    with pytest.raises(OSError):
        pm.read_columns(CASES / "no_such_file.txt")
