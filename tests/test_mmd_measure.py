"""Tests of the divider measurements."""

import numpy as np
import pytest

from niara import mmd_measure as mm

PERIOD = 100e-12
DELAY = 37e-12


def square(edges, stop, step=1e-12, high=0.7, width=20e-12):
    """A waveform that rises at each edge and falls width later."""
    time = np.arange(0.0, stop, step)
    voltage = np.zeros_like(time)
    for edge in edges:
        voltage[(time >= edge) & (time < edge + width)] = high
    return time, voltage


def divided(ratios, start=5):
    """Input edges every PERIOD and output edges DELAY after every ratios-th input edge."""
    clock = np.arange(1, sum(ratios) + start + 3) * PERIOD
    index = start + np.concatenate(([0], np.cumsum(ratios)))
    return clock, clock[index] + DELAY


def test_rising_edges_known_times():
    time, voltage = square([100.5e-12, 300.5e-12], 500e-12)
    edges = mm.rising_edges(time, voltage, 0.35)
    print("edges", edges)
    assert edges == pytest.approx([100.5e-12, 300.5e-12], abs=0.6e-12)


def test_rising_edges_ignore_falling():
    time = np.linspace(0, 1e-9, 1001)
    voltage = 0.35 + 0.35 * np.cos(2 * np.pi * time / 0.5e-9)
    edges = mm.rising_edges(time, voltage, 0.35)
    assert edges == pytest.approx([0.375e-9, 0.875e-9], abs=1e-12)


def test_counts_known_ratios():
    ratios = [13, 28, 20, 17, 24]
    clock, out = divided(ratios)
    counts = mm.interval_counts(clock, out)
    print("counts", counts)
    assert counts.tolist() == ratios


def test_counts_catch_half_rate_output():
    clock, out = divided([24, 24, 24, 24])
    counts = mm.interval_counts(clock, out[::2])
    assert counts.tolist() == [48, 48]
    assert mm.ratio_errors(counts, [24, 24]) == 2


def test_counts_need_clock_before_first_output():
    clock, out = divided([13, 14])
    with pytest.raises(ValueError):
        mm.interval_counts(clock[10:], out)


def test_counts_need_clock_in_last_interval():
    clock, out = divided([13, 14])
    with pytest.raises(ValueError):
        mm.interval_counts(clock[clock < out[1]], out)


def test_counts_reject_unsorted_edges():
    clock, out = divided([13, 14])
    with pytest.raises(ValueError):
        mm.interval_counts(clock, out[::-1])


def test_ratio_errors_both_orders():
    assert mm.ratio_errors([13, 28, 20], [13, 14, 20]) == 1
    assert mm.ratio_errors([13, 14, 20], [13, 28, 20]) == 1
    assert mm.ratio_errors([13, 28, 20], [13, 28, 20]) == 0


def test_ratio_errors_reject_length_mismatch():
    with pytest.raises(ValueError):
        mm.ratio_errors([13, 14], [13])
    with pytest.raises(ValueError):
        mm.ratio_errors([], [])


def test_words_known_value():
    time = np.linspace(0, 1e-9, 101)
    low = np.zeros_like(time)
    high = np.full_like(time, 0.7)
    step = np.where(time < 0.5e-9, 0.0, 0.7)
    bits = [high, low, high, step, high]
    words = mm.words_at(time, bits, [0.2e-9, 0.8e-9], 0.35)
    print("words", words)
    assert words.tolist() == [21, 29]


def test_ratios_in_force_from_previous_interval():
    # the word changes just after each output edge, as a register on div_clk does
    ratios = [20, 13, 28, 17]
    clock, out = divided(ratios)
    time = np.linspace(0, clock[-1] + PERIOD, 20001)
    bits = []
    for bit in range(5):
        voltage = np.zeros_like(time)
        for index, edge in enumerate(out[:-1]):
            if (ratios[index] >> bit) & 1:
                voltage[(time >= edge + 30e-12) & (time < out[index + 1] + 30e-12)] = 0.7
        bits.append(voltage)
    expected = mm.ratios_in_force(time, bits, out, 0.35)
    print("in force", expected)
    assert expected.tolist() == ratios[:-1]


def test_words_reject_instant_outside():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        mm.words_at(time, [np.zeros_like(time)], [2e-9], 0.35)


def test_words_reject_garbled_waveform():
    time = np.linspace(0, 1e-9, 11)
    voltage = np.zeros_like(time)
    voltage[3] = np.nan
    with pytest.raises(ValueError):
        mm.words_at(time, [voltage], [0.5e-9], 0.35)
    with pytest.raises(ValueError):
        mm.rising_edges(time, voltage[:5], 0.35)


def test_chain_delay_walks_each_stage():
    source = np.arange(1, 60) * PERIOD
    buffered = source + 12e-12
    first = buffered[::2] + 25e-12
    out = first[[3, 10, 20]] + 30e-12
    delays = mm.chain_delay(out, [first, buffered, source])
    print("delays", delays)
    assert delays == pytest.approx([67e-12] * 3, abs=1e-15)


def test_chain_delay_needs_source_edge():
    with pytest.raises(ValueError):
        mm.chain_delay([1e-12], [[5e-12]])
    with pytest.raises(ValueError):
        mm.chain_delay([1e-9], [])


def test_mean_power_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert mm.mean_power(time, current, 0.7, 0, 5e-9) == pytest.approx(0.7e-3, rel=1e-2)
    assert mm.mean_power(time, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-2)


def test_mean_power_rejects_window_outside():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        mm.mean_power(time, np.zeros_like(time), 0.7, 0.5e-9, 2e-9)


def test_misplaced_changes_known_count():
    clock, out = divided([13, 20, 28, 16])
    changes = [out[0] + 6 * PERIOD, out[1] + 1 * PERIOD, out[2] + 14 * PERIOD]
    misplaced = mm.misplaced_changes(changes, out, [0, 1, 2], 3 * PERIOD)
    print("misplaced", misplaced)
    assert misplaced == 1
    assert mm.misplaced_changes(changes, out, [0, 1, 1], 3 * PERIOD) == 2


def test_misplaced_changes_past_last_edge():
    clock, out = divided([13, 20])
    assert mm.misplaced_changes([out[-1] + PERIOD], out, [len(out) - 1], 0.0) == 1
    assert mm.misplaced_changes([out[0] + 5 * PERIOD], out, [-1], 0.0) == 1


def test_misplaced_changes_reject_garbled():
    clock, out = divided([13, 20])
    with pytest.raises(ValueError):
        mm.misplaced_changes([1e-9, 2e-9], out, [0], 0.0)
    with pytest.raises(ValueError):
        mm.misplaced_changes([1e-9], out[::-1], [0], 0.0)
    with pytest.raises(ValueError):
        mm.misplaced_changes([1e-9], out, [0], -1e-12)
