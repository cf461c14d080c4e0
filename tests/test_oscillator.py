"""Oscillator frequency and tuning table"""

import re
from pathlib import Path

import numpy as np
import pytest

from niara import oscillator
from niara.oscillator import (band_period, band_probes, bracket, frequency_table, lock_point, run_length,
                              table_frequency, vco_frequency)
from niara.spice import SimulationError

PS = 1e-12
# an integration other than the searches', as a deck of the loop bench may use
OTHER_INTEGRATION = ("gear", "2p")
GATE_NETLIST = Path(__file__).resolve().parents[1] / "build" / "xschem" / "clkgate.spice"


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


def ring(band, fastest=128 * PS, per_band=11.4 * PS):
    """Band frequencies of a ring whose period grows linearly with the code (close to tt at mid-window)."""
    return 1 / (fastest + per_band * band)


def search(frequency, target=6.0e9, rounds=16):
    found = {}
    for _ in range(rounds):
        probes = band_probes(found, target)
        if not probes:
            return bracket(found, target), found
        for band in probes:
            found[band] = frequency(band)
    raise AssertionError("the band search did not end")


def test_run_length_known_answer():
    print("unknown, fast and slow periods")
    assert run_length() == pytest.approx(2e-9)
    assert run_length(166 * PS) == pytest.approx(2e-9)
    assert run_length(400 * PS) == pytest.approx(3e-9)
    for bad in (0.0, -1e-10, np.nan):
        with pytest.raises(ValueError):
            run_length(bad)


def test_band_search_known_answer():
    print("linear rings of tt, ss and ff")
    (first, last), found = search(ring)
    assert (first, last) == (3, 4)
    assert sorted(found) == [0, 3, 4]
    (first, last), found = search(lambda band: ring(band, 156 * PS, 19 * PS))
    assert (first, last) == (0, 1)
    assert sorted(found) == [0, 1]
    (first, last), found = search(lambda band: ring(band, 110 * PS, 6.4 * PS))
    assert (first, last) == (8, 9)
    assert len(found) <= 4


def test_band_search_finds_the_bracket_off_the_model():
    print("bent period against the code")
    bent = [1 / (110 * PS + 2 * PS * band + 1.6 * PS * band ** 2) for band in range(16)]
    (first, last), found = search(lambda band: bent[band])
    assert bent[first] >= 6.0e9 > bent[last]
    assert last == first + 1
    assert len(found) <= 6


def test_band_search_reaches_both_end_bands():
    print("targets in the first and the last pair of bands")
    (first, last), _ = search(ring, target=0.5 * (ring(0) + ring(1)))
    assert (first, last) == (0, 1)
    (first, last), found = search(ring, target=0.5 * (ring(14) + ring(15)))
    assert (first, last) == (14, 15)
    assert len(found) <= 5


def test_band_probes_either_order_of_the_run():
    print("same runs in two orders")
    found = {0: ring(0), 8: ring(8), 1: ring(1)}
    assert band_probes(found, 6.0e9) == [3, 4]
    assert band_probes(dict(reversed(list(found.items()))), 6.0e9) == [3, 4]
    assert bracket({4: ring(4), 3: ring(3)}, 6.0e9) == (3, 4)
    assert bracket({3: ring(3), 4: ring(4)}, 6.0e9) == (3, 4)
    assert bracket({0: ring(0), 2: ring(2)}, 6.0e9) == (2, None)


def test_band_probes_reject_bad_input():
    print("outside the bands, empty and garbled runs")
    assert band_probes({}, 6.0e9) == [0]
    with pytest.raises(ValueError, match="outside"):
        band_probes({0: ring(0)}, 9.0e9)
    with pytest.raises(ValueError, match="outside"):
        band_probes({0: ring(0), 15: ring(15)}, 3.0e9)
    with pytest.raises(ValueError):
        band_probes({0: ring(0), 4: np.nan}, 6.0e9)
    with pytest.raises(ValueError):
        band_probes({0: ring(0), 4: -1.0}, 6.0e9)
    with pytest.raises(ValueError):
        band_probes({0: ring(0), 16: ring(15)}, 6.0e9)


def test_band_period_interpolates_and_extrapolates():
    print("period of unrun bands")
    found = {0: ring(0), 4: ring(4)}
    assert band_period(found, 2) == pytest.approx(150.8 * PS)
    assert band_period(found, 15) == pytest.approx(299 * PS)
    assert band_period({4: ring(4), 0: ring(0)}, 15) == pytest.approx(299 * PS)
    assert band_period({4: ring(4)}, 4) == pytest.approx(173.6 * PS)
    assert band_period({4: ring(4)}, 0) == pytest.approx(173.6 * PS * (1 - 4 * oscillator.PERIOD_STEP))
    with pytest.raises(ValueError):
        band_period({}, 3)
    with pytest.raises(ValueError):
        band_period({0: 0.0, 4: ring(4)}, 3)


class Ring:
    """Stand-in for the oscillator runs: a linear-period ring whose frequency bends with vctrl."""

    def __init__(self, gain=1.2, bend=-2.0, middle=0.35, **shape):
        self.gain, self.bend, self.middle, self.shape = gain, bend, middle, shape
        self.runs = []

    def frequency(self, band, vctrl):
        offset = vctrl - self.middle
        return ring(band, **self.shape) * (1 + self.gain * offset + self.bend * offset ** 2)

    def __call__(self, folder, header, netlist, vdd, band, vctrl, name, period=None):
        self.runs.append((band, vctrl, name, period))
        return self.frequency(band, vctrl)


@pytest.mark.parametrize("gain", [0.6, 1.2, 1.9])
def test_lock_point_known_answer(monkeypatch, gain):
    print(f"lock point of a ring that gains {gain} of its frequency a volt")
    model = Ring(gain=gain)
    monkeypatch.setattr(oscillator, "oscillator_frequency", model)
    found = {}
    band, vctrl, slope = lock_point("folder", "header", "netlist", 0.7, found=found)
    assert band == 3
    assert model.frequency(band, vctrl) == pytest.approx(6.0e9, rel=oscillator.TOLERANCE)
    local = (model.frequency(band, vctrl + 1e-6) - model.frequency(band, vctrl - 1e-6)) / 2e-6
    assert slope == pytest.approx(local, rel=0.02)
    assert found[(band, vctrl)] == model.frequency(band, vctrl)
    assert len(found) == len(model.runs) <= 6
    assert [run[0] for run in model.runs[:3]] == [0, 3, 4]
    assert all(run[3] > 0 for run in model.runs)


def test_lock_point_takes_the_nearer_band(monkeypatch):
    print("target just above band 4 and just below band 3")
    model = Ring()
    monkeypatch.setattr(oscillator, "oscillator_frequency", model)
    band, _, _ = lock_point("folder", "header", "netlist", 0.7, target=ring(4) * 1.01)
    assert band == 4
    model.runs.clear()
    band, _, _ = lock_point("folder", "header", "netlist", 0.7, target=ring(3) * 0.99)
    assert band == 3


@pytest.mark.parametrize("target, band, side", [(8.5e9, 0, 1), (3.0e9, 15, -1)])
def test_lock_point_moves_along_an_end_band(monkeypatch, target, band, side):
    print(f"{target / 1e9} GHz, beyond band {band} at mid-window but inside the window")
    model = Ring()
    monkeypatch.setattr(oscillator, "oscillator_frequency", model)
    found, vctrl, _ = lock_point("folder", "header", "netlist", 0.7, target=target)
    assert found == band
    assert side * (vctrl - 0.35) > 0.05
    assert model.frequency(band, vctrl) == pytest.approx(target, rel=oscillator.TOLERANCE)


def test_lock_point_fails_off_the_bands_or_on_a_dead_control(monkeypatch):
    print("targets beyond band 0 at the window top and band 15 at the bottom, and a ring that does not tune")
    monkeypatch.setattr(oscillator, "oscillator_frequency", Ring())
    with pytest.raises(SimulationError, match="beyond band 0 at the window top"):
        lock_point("folder", "header", "netlist", 0.7, target=10.0e9)
    with pytest.raises(SimulationError, match="beyond band 15 at the window bottom"):
        lock_point("folder", "header", "netlist", 0.7, target=2.0e9)
    monkeypatch.setattr(oscillator, "oscillator_frequency", Ring(gain=0.0, bend=0.0))
    with pytest.raises(SimulationError, match="does not speed up"):
        lock_point("folder", "header", "netlist", 0.7)


class GearRing(Ring):
    """The same ring, run slower by a fixed share under Gear."""

    def __init__(self, share=-1.1e-3, **shape):
        super().__init__(**shape)
        self.share = share

    def __call__(self, folder, header, netlist, vdd, band, vctrl, name, period=None,
                 integration=oscillator.TRAPEZOIDAL):
        self.runs.append((band, vctrl, name, integration))
        return self.frequency(band, vctrl) * (1 + self.share * (integration == OTHER_INTEGRATION))


@pytest.mark.parametrize("share", [-1.4e-3, -0.2e-3, 0.5e-3])
def test_retune_finds_the_lock_point_under_gear(monkeypatch, share):
    print(f"ring {1e2 * share:+.2f} % under Gear, retuned from the trapezoidal lock point")
    model = GearRing(share)
    monkeypatch.setattr(oscillator, "oscillator_frequency", model)
    band, vctrl, slope = lock_point("folder", "header", "netlist", 0.7)
    model.runs.clear()
    retuned = oscillator.retune("folder", "header", "netlist", 0.7, band, vctrl, slope, OTHER_INTEGRATION)
    assert model(None, None, None, 0.7, band, retuned, "check", integration=OTHER_INTEGRATION) == pytest.approx(
        6.0e9, rel=oscillator.TOLERANCE)
    assert len(model.runs) <= 4
    assert all(run[3] == OTHER_INTEGRATION for run in model.runs)


def test_oscillator_deck_takes_its_integration():
    print("trapezoidal by default, Gear when asked")
    default = oscillator.oscillator_deck("h", "n", 4, 0.38, 2e-9, "osc.txt")
    gear = oscillator.oscillator_deck("h", "n", 4, 0.38, 2e-9, "osc.txt", OTHER_INTEGRATION)
    assert ".option method=trap" in default and re.search(r"^\.tran 1p \S+ 0 1p$", default, re.M)
    assert ".option method=gear" in gear and re.search(r"^\.tran 1p \S+ 0 2p$", gear, re.M)


@pytest.mark.parametrize("frequency, points, limit", [(6.0e9, 50, "3.333p"), (11.5e9, 50, "1.739p"),
                                                      (6.0e9, 200, "0.833p"), (2.5e9, 50, "8.000p")])
def test_cycle_limit_floors_to_a_femtosecond(frequency, points, limit):
    print(f"{points} points a cycle at {frequency / 1e9:.1f} GHz")
    assert oscillator.cycle_limit(frequency, points) == limit
    assert float(limit[:-1]) * 1e-12 * points * frequency <= 1


def test_cycle_limit_refuses_a_dead_ring():
    print("no limit for a zero or non-finite frequency")
    for frequency in (0.0, -1e9, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            oscillator.cycle_limit(frequency)


def fake_runs(monkeypatch, period):
    """Replace ngspice by a sine of the given period, run to the stop time of each deck."""
    stops = []

    def run(deck, folder, name):
        stops.append(float(re.search(r"^\.tran 1p (\S+)", deck, re.M).group(1)))

    def read(path, names):
        time = np.arange(0, stops[-1], 1 * PS)
        if period is None:
            return {"time": time, "vco": np.zeros(time.size)}
        return {"time": time, "vco": 0.35 * (1 + np.sin(2 * np.pi * time / period + 0.3))}

    monkeypatch.setattr(oscillator.spice, "run", run)
    monkeypatch.setattr(oscillator.spice, "read_wrdata", read)
    return stops


def test_oscillator_frequency_sizes_its_run(monkeypatch):
    print("fast ring, slow ring with and without a guess, dead ring")
    stops = fake_runs(monkeypatch, 166 * PS)
    frequency = oscillator.oscillator_frequency("folder", "h", "n", 0.7, 4, 0.38, "osc")
    assert frequency == pytest.approx(1 / (166 * PS), rel=1e-4)
    assert stops == pytest.approx([2e-9])

    stops = fake_runs(monkeypatch, 450 * PS)
    frequency = oscillator.oscillator_frequency("folder", "h", "n", 0.7, 15, 0.2, "osc")
    assert frequency == pytest.approx(1 / (450 * PS), rel=1e-4)
    assert stops == pytest.approx([2e-9, 1e-9 + 5 * 450 * PS], rel=1e-3)

    stops = fake_runs(monkeypatch, 450 * PS)
    oscillator.oscillator_frequency("folder", "h", "n", 0.7, 15, 0.2, "osc", period=400 * PS)
    assert stops == pytest.approx([3e-9])

    stops = fake_runs(monkeypatch, None)
    with pytest.raises(SimulationError):
        oscillator.oscillator_frequency("folder", "h", "n", 0.7, 15, 0.2, "osc")
    assert len(stops) == 1


def elements(subcircuit):
    """Element lines of a subcircuit without their names, as (kind, nodes and values) pairs."""
    return [(line[0].upper(), " ".join(line.split()[1:])) for line in subcircuit.splitlines()
            if line[:1].upper() in "NC" and not line.startswith(".")]


def test_gate_input_is_the_input_stage_of_the_clkgate_leaf():
    print(f"gate input against {GATE_NETLIST}")
    leaf = GATE_NETLIST.read_text()
    assert ".subckt clkgate clk clk_en out vdd vss" in leaf
    whole = elements(leaf)
    stage = elements(oscillator.GATE_INPUT)
    assert len(stage) == 13
    for element in stage:
        assert element in whole, f"{element} is not in the clkgate leaf"
    clocked = [nodes for kind, nodes in whole if kind == "N" and nodes.split()[1] == "clk"]
    assert len(clocked) == 4
    assert all(("N", nodes) in stage for nodes in clocked)


def test_elements_tell_a_resized_device_apart():
    print("one fin more on the clock inverter")
    resized = oscillator.GATE_INPUT.replace("N1 cn clk vdd vdd pmos_lvt nfin=4", "N1 cn clk vdd vdd pmos_lvt nfin=5")
    assert set(elements(resized)) != set(elements(oscillator.GATE_INPUT))
    assert ("N", "cn clk vdd vdd pmos_lvt nfin=5 l=21n") not in elements(GATE_NETLIST.read_text())
