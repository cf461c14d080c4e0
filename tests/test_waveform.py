"""Shared waveform checks and crossings"""

import math

import numpy as np
import pytest

from niara import waveform


def square(time, period, delay, high=0.7):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


def test_edges_of_a_square_wave_in_both_directions():
    time = np.linspace(0, 10e-9, 10001)
    wave = square(time, 4e-9, 1e-9)
    assert waveform.edges(time, wave, 0.35, 1) == pytest.approx([1e-9, 5e-9, 9e-9], abs=1.1e-12)
    assert waveform.edges(time, wave, 0.35, -1) == pytest.approx([3e-9, 7e-9], abs=1.1e-12)


def test_crossings_keep_order_and_direction():
    at, direction = waveform.crossings([0, 1, 2, 3], [0.0, 1.0, 0.0, 1.0], 0.5)
    assert at == pytest.approx([0.5, 1.5, 2.5])
    assert list(direction) == [1, -1, 1]


def test_crossings_interpolate_between_samples():
    assert waveform.edges([0, 1e-9], [0, 0.7], 0.175, 1) == pytest.approx([0.25e-9])
    assert waveform.edges([0, 2e-9], [0.7, 0.1], 0.55, -1) == pytest.approx([0.5e-9])


def test_sample_on_the_level_counts_as_above():
    at, direction = waveform.crossings([0, 1, 2, 3], [0.0, 0.5, 0.5, 0.0], 0.5)
    assert at == pytest.approx([1.0, 2.0])
    assert list(direction) == [1, -1]


def test_no_crossing_gives_empty_arrays():
    at, direction = waveform.crossings([0, 1, 2], [0.1, 0.2, 0.3], 0.5)
    assert at.size == 0 and direction.size == 0


def test_repeated_time_only_when_not_strict():
    time, volt = [0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 1.0, 1.0]
    assert waveform.edges(time, volt, 0.5, 1, strict=False) == pytest.approx([1.0])
    with pytest.raises(ValueError):
        waveform.edges(time, volt, 0.5, 1)


def test_checked_returns_every_signal():
    time, first, second = waveform.checked([0, 1], [2, 3], [4, 5])
    assert time.dtype == float and list(first) == [2.0, 3.0] and list(second) == [4.0, 5.0]


def test_minimum_sample_count():
    waveform.checked([0, 1], [0, 1])
    with pytest.raises(ValueError):
        waveform.checked([0, 1], [0, 1], min_samples=3)


@pytest.mark.parametrize("strict", [True, False])
@pytest.mark.parametrize("time, volt", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], ["a", "b", "c"]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_garbled_waveform_raises(time, volt, strict):
    with pytest.raises(ValueError):
        waveform.crossings(time, volt, 0.5, strict=strict)


def test_second_signal_is_checked_too():
    with pytest.raises(ValueError):
        waveform.checked([0, 1, 2], [0, 1, 2], [0, 1])
    with pytest.raises(ValueError):
        waveform.checked([0, 1, 2], [0, 1, 2], [0, math.nan, 2])


@pytest.mark.parametrize("direction", [0, 2, "up"])
def test_bad_direction_raises(direction):
    with pytest.raises(ValueError):
        waveform.edges([0, 1], [0, 1], 0.5, direction)
