"""Tests of the model's block measurements"""

import numpy as np
import pytest

from niara import model_fit
from niara.model import ModelError

VDD = 0.7
EDGE = 1e-12


def square(time, pulses):
    """A logic waveform high over each (start, end), with 1 ps ramps centred on the given times."""
    level = np.zeros_like(time)
    for start, end in pulses:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - end) / EDGE + 0.5, 0, 1)
        level = np.maximum(level, rise - fall)
    return VDD * level


def detector_waves(t_rst=35e-12, delta_t=300e-12, tap=(80e-12, 80e-12), flag=15e-12, phases=None):
    """Detector waveforms over a warm-up cycle and three counted cycles, with known timing."""
    period = model_fit.PFD_CYCLE
    phases = phases or [-370e-12, 0.0, -400e-12, 400e-12]
    rises = 0.5e-9 + period * np.arange(len(phases))
    time = np.arange(0, rises[-1] + period, 0.1e-12)
    nets = {name: [] for name in ("ref", "fb", "up", "dn", "up_trk", "dn_trk", "clip", "near", "flag", "lock_late")}
    late_low = []
    clip, near = [], []
    for index, (rise, phase) in enumerate(zip(rises, phases)):
        fb = rise + phase
        first, later = min(rise, fb), max(rise, fb)
        reset = later + t_rst
        nets["ref"].append((rise, rise + period / 2))
        nets["fb"].append((fb, fb + period / 4))
        nets["up"].append((rise, reset))
        nets["dn"].append((fb, reset))
        nets["up_trk"].append((rise, min(reset, first + delta_t)))
        nets["dn_trk"].append((fb, min(reset, first + delta_t)))
        nets["flag"].append((first + 5e-12, reset + flag))
        side = tap[0] if phase >= 0 else tap[1]
        late_low.append((first + side, reset + 400e-12))
        end = reset + flag + 20e-12
        if reset - first > delta_t:
            clip.append(end)
        if abs(phase) + t_rst + flag < side:
            near.append(end)
    waves = {"time": time}
    for name, pulses in nets.items():
        waves[name] = square(time, pulses) if pulses else np.zeros_like(time)
    waves["lock_late"] = VDD - square(time, late_low)
    waves["clip"] = square(time, [(start, start + 0.9 * period) for start in clip])
    waves["near"] = square(time, [(start, start + 0.9 * period) for start in near])
    return waves


def test_detector_known_timing():
    print("t_rst, Δt and W_lock from waveforms of known timing")
    found = model_fit.detector_figures(detector_waves(), VDD)
    assert found["t_rst"] == pytest.approx(35e-12, abs=0.2e-12)
    assert found["delta_t"] == pytest.approx(300e-12, abs=0.2e-12)
    assert found["w_lock"] == pytest.approx(80e-12 - 35e-12 - 15e-12, abs=0.2e-12)


def test_detector_lock_window_takes_narrower_side():
    print("W_lock is the narrower side, whichever side it is")
    for tap, narrow in (((70e-12, 85e-12), 70e-12), ((85e-12, 70e-12), 70e-12)):
        found = model_fit.detector_figures(detector_waves(tap=tap), VDD)
        assert found["w_lock"] == pytest.approx(narrow - 50e-12, abs=0.2e-12)


def test_detector_refuses_missing_cycle():
    print("a detector run short of a cycle fails")
    waves = detector_waves()
    short = {name: values[waves["time"] < 0.5e-9 + 3.2 * model_fit.PFD_CYCLE] for name, values in waves.items()}
    with pytest.raises((ModelError, ValueError)):
        model_fit.detector_figures(short, VDD)


def test_pump_table_signs():
    print("pump currents come out positive from the sources' signs, and a wrong sign fails")
    vctrl = np.array([0.15, 0.35, 0.55])
    data = {"time": vctrl, "up": np.array([-25e-6, -25.5e-6, -26e-6]), "dn": np.array([24e-6, 25e-6, 26e-6]),
            "leak": np.array([1e-10, -2e-10, 3e-10])}
    _, up, dn, leakage = model_fit.pump_table(data)
    assert np.allclose(up, [25e-6, 25.5e-6, 26e-6])
    assert np.allclose(dn, [24e-6, 25e-6, 26e-6])
    assert np.allclose(leakage, [-1e-10, 2e-10, -3e-10])
    with pytest.raises(ModelError):
        model_fit.pump_table(dict(data, up=-data["up"]))
    with pytest.raises(ModelError):
        model_fit.pump_table(dict(data, time=vctrl[::-1]))


def test_filter_values(tmp_path):
    print("R, C1 and C2 read from the netlist with the corner's scales")
    netlist = tmp_path / "cells.spice"
    header = tmp_path / "header.spice"
    netlist.write_text(".subckt loop_filter vctrl preset vpreset vdd vss\nR1 vctrl c1 {1.5k*rscale} m=1\n"
                       "C1 c1 vss {100p*cscale} m=1\nC2 vctrl vss {6p*cscale} m=1\n.ends loop_filter\n")
    header.write_text(".param rscale=1.2\n.param cscale=0.8\n")
    values = model_fit.filter_values(netlist, header)
    assert values["r"] == pytest.approx(1800)
    assert values["c1"] == pytest.approx(80e-12)
    assert values["c2"] == pytest.approx(4.8e-12)

    netlist.write_text(netlist.read_text().replace("C2 vctrl", "C9 vctrl"))
    with pytest.raises(ModelError):
        model_fit.filter_values(netlist, header)
    header.write_text(".param cscale=0.8\n")
    with pytest.raises(ModelError):
        model_fit.filter_values(netlist, header)
    with pytest.raises(ModelError):
        model_fit._value("1.5q*rscale", {"rscale": 1.0})


def test_place_by_port_name():
    print("a leaf is placed by its port names, and a port the deck does not drive fails")
    text = ".subckt bias pd high vbn vbp vpreset vdd vss\n.ends\n.subckt pump_dac code0 code1\n+ vbp vbn_cp vdd vss\n.ends\n"
    assert model_fit.subckt_ports(text, "pump_dac") == ["code0", "code1", "vbp", "vbn_cp", "vdd", "vss"]
    assert model_fit.bias_line(text, "xb", high="vdd") == "xb pd vdd vbn vbp vpreset vdd 0 bias"
    assert model_fit.subckt_ports(text, "ring_bias") is None
    with pytest.raises(ModelError):
        model_fit.place(text, "pump_dac", "xd", {"code0": "a", "vbp": "b", "vbn_cp": "c", "vdd": "d", "vss": "e"})
    with pytest.raises(ModelError):
        model_fit.place(text, "ring_bias", "xr", {})


def test_centred_row():
    print("a lock point counts as centred with a row point within 18 mV on each side")
    row = ([0.300, 0.324], [5.8e9, 6.0e9])
    assert model_fit._centred(row, 0.312)
    assert model_fit._centred(row, 0.318)
    assert not model_fit._centred(row, 0.320)
    assert not model_fit._centred(row, 0.330)
    assert not model_fit._centred(None, 0.312)
    assert model_fit._centred(row, 0.320, reach=0.024)


def test_ring_stop():
    print("an oscillator deck runs long enough for its slowest ring to make four edges after the start-up")
    assert model_fit.ring_stop(6e9) == model_fit.OSCILLATOR_STOP
    assert model_fit.ring_stop(2e9) == pytest.approx(model_fit.OSCILLATOR_FROM + model_fit.EDGE_PERIODS / 2e9)
    assert (model_fit.ring_stop(2e9) - model_fit.OSCILLATOR_FROM) * 2e9 >= 4.0


def test_row_voltages():
    print("the end rows hold the window's ends and both preset levels, once each")
    assert model_fit.row_voltages(0.7, 0.35, 0.425) == [0.15, 0.35, 0.425, 0.55]
    assert model_fit.row_voltages(0.7, 0.35, 0.35) == [0.15, 0.35, 0.55]


def test_footer_bias_follows_the_netlist():
    print("the footer bias takes the ring filter where the netlist has one")
    plain = ".subckt ring_bias vbp vbn_ring vdd vss\n.ends\n"
    filtered = plain + ".subckt ring_filter vbn_in preset vbn_ring vdd vss\n.ends\n"
    assert model_fit.footer_bias(plain, "3") == ["xring_bias3 vbp3 vbn_ring3 vdd 0 ring_bias"]
    assert model_fit.footer_bias(filtered, "3") == ["xring_bias3 vbp3 vbn_rb3 vdd 0 ring_bias",
                                                    "xring_filter3 vbn_rb3 0 vbn_ring3 vdd 0 ring_filter"]
