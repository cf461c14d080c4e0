"""Tests of the oscillator measurements"""

from pathlib import Path

import numpy as np
import pytest

from niara import vco_measure as vm

CASES = Path(__file__).parent / "cases"


def sine_pair(freq, stop, step=1e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    plus = 0.35 + 0.35 * np.sin(2 * np.pi * freq * time + phase)
    return time, plus, 0.7 - plus


def linear_rows(bands, slopes=None):
    """Bands 10 % apart with 20 % tuning each, f = f0 (1 + 0.5 (v - 0.15))."""
    rows = []
    for band in bands:
        f0 = 8.0 / 1.1**band
        for vctrl in np.linspace(0.15, 0.55, 5):
            slope = 0.5 if slopes is None else slopes[band]
            rows.append((band, vctrl, f0 * (1 + slope * (vctrl - 0.15)), 1.0 + vctrl))
    return rows


def test_rising_crossings_known_times():
    time = np.linspace(0.0, 1e-9, 1001)
    signal = np.cos(2 * np.pi * time / 0.5e-9)
    print("crossings", vm.rising_crossings(time, signal))
    assert vm.rising_crossings(time, signal) == pytest.approx([0.375e-9, 0.875e-9], abs=1e-13)


def settling_pair(periods, step=0.5e-12):
    """Square-ish differential pair whose rising crossings come after the given periods."""
    edges = 20e-12 + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.arange(0.0, edges[-1] + 0.5 * periods[-1], step)
    phase = np.interp(time, edges, np.arange(edges.size), left=-0.05, right=edges.size - 1 + 0.5)
    plus = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    return time, plus, 0.7 - plus


def test_oscillation_known_frequency():
    time, plus, minus = sine_pair(6.0e9, 3e-9)
    freq, start, stop = vm.oscillation(time, plus, minus, skip=1)
    print("frequency", freq)
    assert freq == pytest.approx(6.0e9, rel=1e-4)
    assert stop - start == pytest.approx(4 / 6.0e9, rel=1e-4)
    assert start == pytest.approx((2 - 0.3 / (2 * np.pi)) / 6.0e9, rel=1e-4)


def test_oscillation_skips_whole_periods_after_the_first_crossing():
    # two slow start-up periods, then 100 ps; three skipped periods leave the start-up out
    periods = [150e-12, 120e-12, 100e-12] + [100e-12] * 6
    time, plus, minus = settling_pair(periods)
    freq, start, stop = vm.oscillation(time, plus, minus, skip=3, periods=4)
    print("settled", freq, start, stop)
    assert freq == pytest.approx(10.0e9, rel=1e-4)
    assert start == pytest.approx(20e-12 + 370e-12, abs=0.2e-12)
    assert stop == pytest.approx(20e-12 + 770e-12, abs=0.2e-12)
    early = vm.oscillation(time, plus, minus, skip=1, periods=4)[0]
    print("one skipped", early)
    assert early == pytest.approx(4 / 420e-12, rel=1e-4)


def test_oscillation_does_not_depend_on_run_length():
    periods = [150e-12, 120e-12] + [100e-12, 101e-12, 102e-12, 103e-12] + [110e-12] * 8
    time, plus, minus = settling_pair(periods)
    short = time < 20e-12 + sum(periods[:7])
    whole = vm.oscillation(time, plus, minus, skip=2, periods=4)[0]
    cut = vm.oscillation(time[short], plus[short], minus[short], skip=2, periods=4)[0]
    print("whole", whole, "cut", cut)
    assert whole == pytest.approx(cut, rel=1e-9)
    assert whole == pytest.approx(4 / 406e-12, rel=1e-4)


def test_oscillation_swapped_outputs_same_frequency():
    time, plus, minus = sine_pair(4.5e9, 3e-9)
    assert vm.oscillation(time, minus, plus, 1)[0] == pytest.approx(4.5e9, rel=1e-4)


def test_oscillation_not_fooled_by_harmonic_ripple():
    time, plus, minus = sine_pair(5.0e9, 3e-9)
    ripple = 0.05 * np.sin(2 * np.pi * 10e9 * time)
    freq = vm.oscillation(time, plus + ripple, minus, 1)[0]
    assert freq == pytest.approx(5.0e9, rel=1e-3)


def test_oscillation_too_short_raises():
    time, plus, minus = sine_pair(2.0e9, 4.4e-9)
    assert vm.oscillation(time, plus, minus, 3, periods=4)[0] == pytest.approx(2.0e9, rel=1e-4)
    with pytest.raises(ValueError):
        vm.oscillation(time, plus, minus, 4, periods=4)


def test_oscillation_bad_counts_raise():
    time, plus, minus = sine_pair(5.0e9, 3e-9)
    for skip, periods in ((0.3e-9, 4), (-1, 4), (1, 0), (1, 2.5)):
        with pytest.raises(ValueError):
            vm.oscillation(time, plus, minus, skip, periods)


def test_oscillation_flat_raises():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(ValueError):
        vm.oscillation(time, np.full_like(time, 0.7), np.zeros_like(time), 1)


def test_waveform_garbled_raises():
    time, plus, minus = sine_pair(5e9, 1e-9)
    plus[10] = np.nan
    with pytest.raises(ValueError):
        vm.oscillation(time, plus, minus, 0)
    with pytest.raises(ValueError):
        vm.oscillation(time[:-1], minus, minus, 0)
    with pytest.raises(ValueError):
        vm.rising_crossings(time[::-1], minus)


def test_window_mean_known_value():
    time = np.linspace(0, 1e-9, 1001)
    current = -1e-3 * (1 + np.sin(2 * np.pi * 5e9 * time))
    assert vm.window_mean(time, current, 0.1e-9, 0.9e-9) == pytest.approx(-1e-3, rel=1e-4)
    assert vm.window_mean(time, time, 0.2e-9, 0.4e-9) == pytest.approx(0.3e-9, rel=1e-6)


def test_window_mean_outside_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        vm.window_mean(time, time, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        vm.window_mean(time, time, 0.5e-9, 0.5e-9)


def test_seam_overlaps_known_answer():
    tuning = vm.curves(linear_rows(range(3)))
    seams = vm.seam_overlaps(tuning)
    # band k bottom 8/1.1^k, band k+1 top 1.2 times 8/1.1^(k+1)
    low = 1.0
    high = 1.2 / 1.1
    expected = 100 * (high - low) / (0.5 * (high + low))
    print("seams", seams, "expected", expected)
    assert seams == pytest.approx([expected, expected], rel=1e-9)
    assert expected == pytest.approx(8.7, abs=0.05)


def test_seam_gap_is_negative():
    rows = linear_rows(range(2), slopes={0: 0.1, 1: 0.1})
    overlap = vm.seam_overlaps(vm.curves(rows))[0]
    assert overlap < 0
    assert overlap == pytest.approx(100 * (1.04 / 1.1 - 1) / (0.5 * (1.04 / 1.1 + 1)), rel=1e-9)


def test_worst_seam_either_order():
    slopes = {0: 0.5, 1: 0.3, 2: 0.5, 3: 0.5}
    seams = vm.seam_overlaps(vm.curves(linear_rows(range(4), slopes)))
    value, index = vm.worst(seams)
    assert index == 0 and value == pytest.approx(seams[0])
    slopes = {0: 0.5, 1: 0.5, 2: 0.5, 3: 0.3}
    seams = vm.seam_overlaps(vm.curves(linear_rows(range(4), slopes)))
    value, index = vm.worst(seams)
    assert index == 2 and value < seams[0]
    assert vm.worst([3.0, 7.0]) == (3.0, 0)
    assert vm.worst([7.0, 3.0]) == (3.0, 1)


def test_band_out_of_order_raises():
    rows = [(0, 0.15, 5.0, 1), (0, 0.55, 6.0, 1), (1, 0.15, 5.5, 1), (1, 0.55, 6.5, 1)]
    with pytest.raises(ValueError):
        vm.seam_overlaps(vm.curves(rows))


def test_curves_bad_rows_raise():
    with pytest.raises(ValueError):
        vm.curves([])
    with pytest.raises(ValueError):
        vm.curves([(0, 0.15, float("nan")), (0, 0.3, 6.0)])
    with pytest.raises(ValueError):
        vm.curves([(0, 0.15, 5.0), (0, 0.15, 6.0)])
    with pytest.raises(ValueError):
        vm.curves([(0, 0.15)])
    with pytest.raises(ValueError):
        vm.seam_overlaps(vm.curves([(0, 0.15, 5.0), (0, 0.3, 6.0), (2, 0.15, 4.0), (2, 0.3, 4.5)]))


def test_worst_empty_raises():
    with pytest.raises(ValueError):
        vm.worst([])
    with pytest.raises(ValueError):
        vm.worst([1.0, float("nan")])


def test_crossing_vctrl_interpolates():
    vctrl, slope, segment = vm.crossing_vctrl([0.15, 0.35, 0.55], [5.0, 6.0, 8.0], 7.0)
    assert vctrl == pytest.approx(0.45)
    assert slope == pytest.approx(10.0)
    assert segment == 1
    assert vm.crossing_vctrl([0.15, 0.55], [5.0, 5.5], 6.0) is None
    with pytest.raises(ValueError):
        vm.crossing_vctrl([0.15, 0.55], [5.0], 6.0)


def test_lock_point_picks_nearest_middle_either_order():
    # band 0 meets 6 GHz at 0.25 V, band 1 at 0.40 V: band 1 is nearer 0.35 V
    rows = [(0, 0.15, 5.5, 1), (0, 0.55, 7.5, 1), (1, 0.15, 5.0, 1), (1, 0.55, 6.0 + 0.15 / 0.25, 1)]
    band, vctrl, slope, _ = vm.lock_point(vm.curves(rows), 6.0, 0.35)
    assert band == 1 and vctrl == pytest.approx(0.40)
    assert slope == pytest.approx((6.6 - 5.0) / 0.4)
    rows = [(0, 0.15, 5.0, 1), (0, 0.55, 6.6, 1), (1, 0.15, 4.0, 1), (1, 0.55, 6.2, 1)]
    band, vctrl, _, _ = vm.lock_point(vm.curves(rows), 6.0, 0.35)
    assert band == 0 and vctrl == pytest.approx(0.40)


def test_lock_point_unreachable_raises():
    rows = linear_rows(range(2))
    with pytest.raises(ValueError):
        vm.lock_point(vm.curves(rows), 20.0, 0.35)


def sampled_rows(bands, indices=(0, 2, 4)):
    vctrl = np.linspace(0.15, 0.55, 5)
    return [row for row in linear_rows(bands) if any(np.isclose(row[1], vctrl[k]) for k in indices)]


def test_rising_and_ordered():
    assert vm.rising_and_ordered(vm.curves(sampled_rows(range(4))))
    assert vm.rising_and_ordered(vm.curves(linear_rows(range(4))))
    bent = [(b, v, f if not (b == 2 and v > 0.5) else f * 0.9, p) for b, v, f, p in linear_rows(range(4))]
    assert not vm.rising_and_ordered(vm.curves(bent))
    crossed = [(b, v, f if not (b == 1 and np.isclose(v, 0.35)) else f * 1.2, p) for b, v, f, p in linear_rows(range(4))]
    assert not vm.rising_and_ordered(vm.curves(crossed))
    crossed = [(b, v, f if not (b == 2 and np.isclose(v, 0.35)) else f * 1.2, p) for b, v, f, p in linear_rows(range(4))]
    assert not vm.rising_and_ordered(vm.curves(crossed))


def test_lock_candidates_match_the_full_search():
    # bands 10 % apart, 20 % tuning, middle at 1.1 times the bottom
    full = vm.curves(linear_rows(range(8)))
    sparse = vm.curves(sampled_rows(range(8)))
    for target in (9.5, 7.9, 6.0, 5.3, 4.6, 4.2):
        candidates = vm.lock_candidates(sparse, target, 0.35)
        expected = vm.lock_point(full, target, 0.35)
        print("target", target, "candidates", candidates, "full search", expected[:2])
        assert 1 <= len(candidates) <= 2 and expected[0] in candidates
        assert vm.lock_point({band: full[band] for band in candidates}, target, 0.35) == expected
    assert vm.lock_candidates(sparse, 5.3, 0.35) == [5, 6]
    assert vm.lock_candidates(sparse, 6.0, 0.35) == [4]
    assert vm.lock_candidates(sparse, 9.6, 0.35) == [0]
    assert vm.lock_candidates(sparse, 4.2, 0.35) == [7]
    assert vm.lock_candidates(sparse, 20.0, 0.35) == []
    assert vm.lock_candidates(sparse, 4.0, 0.35) == []


def test_lock_candidates_need_the_middle_point_only_where_target_is_met():
    ends = vm.curves(sampled_rows(range(8), (0, 4)))
    with pytest.raises(ValueError):
        vm.lock_candidates(ends, 6.0, 0.35)
    # band 4 alone spans 6.0 GHz, so only band 4 needs its middle
    mixed = vm.curves([row for row in linear_rows(range(8)) if row[0] == 4 or row[1] in (0.15, 0.55)])
    print("mixed", {band: len(curve[0]) for band, curve in mixed.items()})
    assert vm.reaches(mixed, 6.0) == [4]
    assert vm.lock_candidates(mixed, 6.0, 0.35) == [4]
    assert vm.reaches(mixed, 5.3) == [5, 6]
    with pytest.raises(ValueError):
        vm.lock_candidates(mixed, 5.3, 0.35)


def test_table_round_trip(tmp_path):
    rows = linear_rows(range(2))
    path = tmp_path / "table.csv"
    vm.write_rows(path, rows)
    back = vm.read_rows(path)
    assert len(back) == len(rows)
    assert back[3][2] == pytest.approx(rows[3][2], rel=1e-4)


def test_table_garbled_raises():
    with pytest.raises(ValueError):
        vm.read_rows(CASES / "vco_table_garbled.csv")
    with pytest.raises(FileNotFoundError):
        vm.read_rows(CASES / "no_such_table.csv")
