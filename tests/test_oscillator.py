"""Oscillator frequency and tuning table"""

import numpy as np
import pytest

from niara.oscillator import frequency_table, table_frequency, vco_frequency
from niara.spice import SimulationError


def ring_waves(frequency, stop=3e-9, step=0.5e-12, vdd=0.7, phase=0.3):
    time = np.arange(0, stop, step)
    return {"time": time, "vco": vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time + phase))}


def test_vco_frequency_known_answer():
    print("6.0 GHz sine")
    assert vco_frequency(ring_waves(6.0e9), 0.7) == pytest.approx(6.0e9, rel=1e-4)


def test_vco_frequency_tells_rates_apart_by_a_factor_of_two():
    print("3.0 and 12.0 GHz sines")
    assert vco_frequency(ring_waves(3.0e9), 0.7) == pytest.approx(3.0e9, rel=1e-4)
    assert vco_frequency(ring_waves(12.0e9), 0.7) == pytest.approx(12.0e9, rel=1e-4)


def test_vco_frequency_skips_the_start_up():
    print("slow start-up then 6.0 GHz")
    waves = ring_waves(6.0e9)
    slow = waves["time"] < 1e-9
    waves["vco"][slow] = 0.35 * (1 + np.sin(2 * np.pi * 2e9 * waves["time"][slow]))
    assert vco_frequency(waves, 0.7, after=1.1e-9) == pytest.approx(6.0e9, rel=1e-3)


def test_vco_frequency_rejects_a_stopped_or_garbled_ring():
    print("flat and garbled waveforms")
    waves = ring_waves(6.0e9)
    with pytest.raises(SimulationError):
        vco_frequency({"time": waves["time"], "vco": np.full(waves["time"].size, 0.7)}, 0.7)
    with pytest.raises(SimulationError):
        vco_frequency(ring_waves(1.0e9, stop=2.5e-9), 0.7, after=1e-9)
    garbled = dict(waves, vco=waves["vco"][:-5])
    with pytest.raises(ValueError):
        vco_frequency(garbled, 0.7)


def test_frequency_table_sorts_and_interpolates():
    print("table given out of order")
    table = frequency_table([0.45, 0.25, 0.35], [6.5e9, 5.5e9, 6.0e9])
    assert table[0].tolist() == [0.25, 0.35, 0.45]
    assert table_frequency(table, 0.30) == pytest.approx(5.75e9)
    assert table_frequency(table, 0.40) == pytest.approx(6.25e9)


def test_table_frequency_extends_the_end_segments():
    print("beyond both ends")
    table = frequency_table([0.2, 0.3, 0.4], [5.0e9, 6.0e9, 6.5e9])
    assert table_frequency(table, 0.1) == pytest.approx(4.0e9)
    assert table_frequency(table, 0.5) == pytest.approx(7.0e9)


def test_frequency_table_rejects_a_falling_or_garbled_table():
    print("falling, repeated, short and non-finite tables")
    with pytest.raises(ValueError):
        frequency_table([0.2, 0.3, 0.4], [6.0e9, 5.9e9, 6.1e9])
    with pytest.raises(ValueError):
        frequency_table([0.2, 0.2, 0.4], [5.0e9, 5.5e9, 6.0e9])
    with pytest.raises(ValueError):
        frequency_table([0.2], [5.0e9])
    with pytest.raises(ValueError):
        frequency_table([0.2, np.nan], [5.0e9, 6.0e9])
    with pytest.raises(ValueError):
        frequency_table([0.2, 0.3], [5.0e9])
