"""Loop figures from waveforms"""

import numpy as np
import pytest

from niara.loop_measure import (count_errors, crossings, divider_delay, flag_cycles, phase_errors, settle_cycles,
                                sign_errors)


def square(time, period, delay, high=0.7):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


def test_crossings_rising_and_falling_known_times():
    time = np.linspace(0, 10e-9, 10001)
    wave = square(time, 4e-9, 1e-9)
    rising = crossings(time, wave, 0.35)
    falling = crossings(time, wave, 0.35, rising=False)
    assert rising == pytest.approx([1e-9, 5e-9, 9e-9], abs=1.1e-12)
    assert falling == pytest.approx([3e-9, 7e-9], abs=1.1e-12)


def test_crossings_interpolate_a_ramp():
    assert crossings([0, 1e-9], [0, 0.7], 0.35)[0] == pytest.approx(0.5e-9)


def test_crossings_reject_garbled_input():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(ValueError):
        crossings([1, 0], [0, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([], [], 0.5)


def test_phase_error_sign_is_divider_minus_reference():
    reference = np.arange(5) * 4e-9
    assert phase_errors(reference, reference + 50e-12) == pytest.approx([50e-12] * 5)
    assert phase_errors(reference, reference - 30e-12) == pytest.approx([-30e-12] * 5)


def test_phase_error_pairs_the_nearest_edge():
    reference = np.array([4e-9, 8e-9])
    divider = np.array([1e-9, 4.1e-9, 6.5e-9, 7.9e-9])
    assert phase_errors(reference, divider) == pytest.approx([0.1e-9, -0.1e-9])


def test_phase_error_needs_edges():
    with pytest.raises(ValueError):
        phase_errors([], [1.0])


def test_settle_counts_cycles_until_the_window_mean_stays_low():
    errors = np.r_[np.full(10, 50e-12), np.full(30, 5e-12)]
    # the 8-cycle mean first falls below 20 ps once at most two large errors are left in the window
    assert settle_cycles(errors, 20e-12) == 16


def test_settle_uses_magnitude_so_ringing_does_not_average_out():
    errors = np.r_[np.tile([40e-12, -40e-12], 10), np.full(20, 1e-12)]
    assert settle_cycles(errors, 20e-12) > 20


def test_settle_ignores_an_early_dip_that_does_not_last():
    errors = np.r_[np.full(8, 1e-12), np.full(8, 60e-12), np.full(20, 2e-12)]
    assert settle_cycles(errors, 20e-12) == 22


def test_settle_returns_none_when_still_high_at_the_end():
    assert settle_cycles(np.full(20, 30e-12), 20e-12) is None


def test_settle_rejects_short_or_garbled_input():
    with pytest.raises(ValueError):
        settle_cycles([1e-12] * 7, 20e-12)
    with pytest.raises(ValueError):
        settle_cycles([np.nan] * 10, 20e-12)


def test_flag_cycles_counts_reference_edges_before_the_flag():
    reference = 1e-9 + np.arange(40) * 4e-9
    assert flag_cycles(reference, 85.5e-9) == 22
    assert flag_cycles(reference, 0.5e-9) == 0
    assert flag_cycles(reference, None) is None


def test_divider_delay_known_answer():
    print("divider edges 37 ps after every 24th oscillator edge")
    oscillator = 1e-9 + np.arange(100) / 6e9
    divider = oscillator[23::24] + 37e-12
    assert divider_delay(oscillator, divider) == pytest.approx([37e-12] * divider.size, abs=1e-15)


def test_divider_delay_is_taken_modulo_one_period():
    print("a delay longer than one oscillator period")
    period = 1 / 6e9
    oscillator = 1e-9 + np.arange(100) * period
    divider = oscillator[23::24] + period + 20e-12
    assert divider_delay(oscillator, divider) == pytest.approx([20e-12] * divider.size, abs=1e-15)


def test_divider_delay_rejects_garbled_input():
    print("empty, unsorted and early edges")
    with pytest.raises(ValueError):
        divider_delay([], [1e-9])
    with pytest.raises(ValueError):
        divider_delay([2e-9, 1e-9], [3e-9])
    with pytest.raises(ValueError):
        divider_delay([5e-9], [1e-9])


def test_count_errors_known_answer():
    print("24 edges in every period, then one period of 23")
    oscillator = np.arange(200) / 6e9
    divider = oscillator[[10, 34, 58, 81, 105]] + 10e-12
    errors, counts = count_errors(oscillator, divider, 24)
    assert counts.tolist() == [24, 24, 23, 24]
    assert errors == 1
    assert count_errors(oscillator, oscillator[[10, 34, 58]] + 10e-12, 24)[0] == 0


def test_count_errors_catches_half_and_double_rates():
    print("divide by 12 and by 48")
    oscillator = np.arange(300) / 6e9
    assert count_errors(oscillator, oscillator[5::12][:6] + 1e-12, 24)[0] == 5
    assert count_errors(oscillator, oscillator[5::48][:4] + 1e-12, 24)[0] == 3


def test_count_errors_rejects_short_input():
    print("one divider edge")
    with pytest.raises(ValueError):
        count_errors(np.arange(50) / 6e9, [1e-9], 24)


def test_sign_errors_zero_for_a_decaying_error():
    print("a lagging and a leading step that both decay")
    decaying = np.r_[np.zeros(6), -20e-12 * 0.8 ** np.arange(4)]
    assert sign_errors(decaying, 6, 0.05e-12) == 0
    assert sign_errors(-decaying, 6, 0.05e-12) == 0


def test_sign_errors_count_growth_and_standstill():
    print("an error that grows, and one that stays")
    growing = np.r_[np.zeros(6), -20e-12 * 1.2 ** np.arange(4)]
    assert sign_errors(growing, 6, 0.05e-12) == 3
    standing = np.r_[np.zeros(6), np.full(4, 20e-12)]
    assert sign_errors(standing, 6, 0.05e-12) == 3


def test_sign_errors_reject_garbled_input():
    print("too few cycles, no step, non-finite")
    with pytest.raises(ValueError):
        sign_errors(np.full(8, 20e-12), 6, 0.05e-12)
    with pytest.raises(ValueError):
        sign_errors(np.zeros(10), 6, 0.05e-12)
    with pytest.raises(ValueError):
        sign_errors(np.r_[np.zeros(6), np.nan, 1e-12, 1e-12, 1e-12], 6, 0.05e-12)
