"""Tests of the seeded threshold mismatch"""

import math
from pathlib import Path

import numpy as np
import pytest

from niara import mismatch, model

ROOT = Path(__file__).resolve().parent.parent
SIGVT = 0.025


def flat_deck(count, fins):
    lines = ["* flat devices"]
    lines += [f"N{k} d g 0 0 nmos_lvt nfin={fins} l=21n" for k in range(count)]
    return "\n".join(lines + [".end"]) + "\n"


def nested_deck(count):
    return "\n".join([
        "* nested leaves",
        ".subckt inv a y vdd vss",
        "N1 y a vdd vdd pmos_lvt nfin=1 l=21n",
        "N2 y a vss vss nmos_lvt nfin=1 l=21n",
        ".ends",
        ".subckt pair a y vdd vss",
        "xfirst a m vdd vss inv",
        "xsecond m y vdd vss inv",
        ".ends pair",
    ] + [f"x{k} in{k} out{k} vdd 0 pair" for k in range(count)] + [
        ".control", "tran 1p 1n", ".endc", ".end"]) + "\n"


def test_sigma_follows_the_fin_count():
    for fins in (1, 4):
        print(f"drawing 4000 devices of {fins} fins")
        found = mismatch.offsets(mismatch.vary(flat_deck(4000, fins), 1, SIGVT))
        values = np.array([value for _, value in found.values()])
        assert len(values) == 4000
        assert np.std(values) == pytest.approx(SIGVT / np.sqrt(fins), rel=0.05)
        assert abs(np.mean(values)) < 3 * SIGVT / np.sqrt(fins) / np.sqrt(4000)


def test_every_instance_draws_its_own_offsets():
    print("drawing 800 instances of a two-level leaf")
    found = mismatch.offsets(mismatch.vary(nested_deck(800), 7, SIGVT))
    assert len(found) == 800 * 4
    first = np.array([found[f"x{k}.xfirst.n1"][1] for k in range(800)])
    second = np.array([found[f"x{k}.xsecond.n1"][1] for k in range(800)])
    other = np.array([found[f"x{k}.xfirst.n2"][1] for k in range(800)])
    assert len(set(first)) == 800
    assert not np.any(first == second)
    assert np.std(first) == pytest.approx(SIGVT, rel=0.1)
    for a, b in ((first, second), (first, other), (first[:-1], first[1:])):
        assert abs(np.corrcoef(a, b)[0, 1]) < 0.12


def test_paths_and_control_block_are_kept():
    text = mismatch.vary(nested_deck(2), 3, SIGVT)
    assert "x0 in0 out0 vdd 0 pair__" in text
    assert text.splitlines()[0] == "* nested leaves"
    assert text.index(".ends") < text.index(".control")
    assert "tran 1p 1n" in text
    assert ".subckt pair " not in text


def test_the_same_seed_gives_the_same_deck():
    deck = nested_deck(5)
    assert mismatch.vary(deck, 11, SIGVT) == mismatch.vary(deck, 11, SIGVT)
    assert mismatch.vary(deck, 11, SIGVT) != mismatch.vary(deck, 12, SIGVT)
    zero = mismatch.offsets(mismatch.vary(deck, 11, 0.0))
    assert all(value == 0.0 for _, value in zero.values())


def test_continuation_lines_are_joined():
    deck = "* title\nN1 d g 0 0\n+ nmos_lvt nfin=2 l=21n\n.end\n"
    found = mismatch.offsets(mismatch.vary(deck, 1, SIGVT))
    assert list(found) == ["n1"]
    assert found["n1"][0] == 2


def test_the_project_detector_gets_a_copy_per_stage():
    leaves = ["ring_stage", "band_bank", "pfd_core", "pfd_window"]
    deck = "* detector\n" + "".join(f".include {ROOT}/build/xschem/{leaf}.spice\n" for leaf in leaves)
    deck += f".include {ROOT}/spice/pfd.sp\n"
    deck += "xdut ref fb vctrl vbn b0 b1 b2 b3 up dn up_trk dn_trk clip near vdd 0 pfd\n.end\n"
    print("varying the detector level and its leaves")
    found = mismatch.offsets(mismatch.vary(mismatch.inline(deck), 5, SIGVT))
    stages = [found[f"xdut.xs{k}.nn1"][1] for k in range(1, 11)]
    assert len(set(stages)) == 10
    assert "xdut.xcore.nn1" in found and "xdut.xb10.nmn1" in found


def test_inline_keeps_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf a\nN1 a a 0 0 nmos_lvt nfin=1 l=21n\n.ends\n")
    deck = f"* title\n.include {header}\n.include \"leaf.spice\"\nx1 n leaf\n.end\n"
    text = mismatch.inline(deck, tmp_path, keep=[header])
    assert f".include {header}" in text
    assert ".subckt leaf a" in text


def test_garbled_decks_fail(tmp_path):
    cases = {
        "undefined leaf": "* t\nx1 a b missing\n.end\n",
        "offset already there": "* t\nN1 d g 0 0 nmos_lvt nfin=1 l=21n delvtrand=0.01\n.end\n",
        "fins not a number": "* t\nN1 d g 0 0 nmos_lvt nfin={fins} l=21n\n.end\n",
        "no devices": "* t\nr1 a 0 1k\n.end\n",
        "unclosed leaf": "* t\n.subckt leaf a\nN1 a a 0 0 nmos_lvt nfin=1 l=21n\nx1 a leaf\n.end\n",
        "shared instance": "* t\n.subckt leaf a\nN1 a a 0 0 nmos_lvt nfin=1 l=21n\n.ends\nx1 a leaf m=2\n.end\n",
    }
    for name, deck in cases.items():
        print(f"refusing {name}")
        with pytest.raises(mismatch.DeckError):
            mismatch.vary(deck, 1, SIGVT)
    with pytest.raises(mismatch.DeckError):
        mismatch.vary(flat_deck(2, 1), 1, -0.025)
    with pytest.raises(mismatch.DeckError):
        mismatch.inline(f"* t\n.include {tmp_path}/absent.spice\n.end\n")


def parked_fit(charge, leakage=None, r=100.0):
    # C1 is so large that vctrl relaxes onto a still node with tau = R C2
    return model.LoopFit(corner="test", vdd=0.7, f_ref=250e6, bands={4: ([0.3, 0.4], [5.5e9, 6.5e9])},
                         pump_vctrl=[0.3, 0.4], pump_up=[10e-6, 10e-6], pump_dn=[10e-6, 10e-6],
                         leakage=-charge * 250e6 if leakage is None else leakage, r=r, c1=1e-6, c2=5e-12,
                         t_rst=35e-12, delta_t=300e-12, w_lock=30e-12, divider_delay=0.0, vpreset=0.35,
                         lock_charge=charge)


def test_reference_spur_of_a_known_kick():
    # A kick q into C2 that relaxes through R gives V_1 = 2 q R f_ref / |1 + j w tau|.
    tau = 100.0 * 5e-12
    expected = 20 * math.log10(10e9 * 5e-17 * 100.0 / math.hypot(1.0, 2 * math.pi * 250e6 * tau))
    level, harmonic = mismatch.reference_spur(parked_fit(5e-17), 4, 0.35, 0.0)
    print(f"kick of 0.05 fC: {level:.2f} dBc against {expected:.2f} dBc")
    assert harmonic == 1
    assert level == pytest.approx(expected, abs=0.05)
    double, _ = mismatch.reference_spur(parked_fit(10e-17), 4, 0.35, 0.0)
    assert double - level == pytest.approx(20 * math.log10(2), abs=0.05)


def test_reference_spur_follows_the_leading_pump():
    # Equal pumps parked at +e or -e give mirrored waveforms, so the same spur.
    fit = parked_fit(0.0, leakage=0.0)
    ahead, _ = mismatch.reference_spur(fit, 4, 0.35, 2e-12)
    behind, _ = mismatch.reference_spur(fit, 4, 0.35, -2e-12)
    wider, _ = mismatch.reference_spur(fit, 4, 0.35, 4e-12)
    assert ahead == pytest.approx(behind, abs=0.01)
    assert wider - ahead == pytest.approx(20 * math.log10(2), abs=0.2)


def test_reference_spur_refuses_a_full_cycle():
    with pytest.raises(model.ModelError):
        mismatch.reference_spur(parked_fit(5e-17), 4, 0.35, 5e-9)


def test_summary_takes_the_worst_in_either_order():
    rows = [{"offset_ps": 1.0, "clip_ratio": 1.5, "spur_dbc": -80.0},
            {"offset_ps": -3.0, "clip_ratio": 1.4, "spur_dbc": -70.0},
            {"offset_ps": 2.0, "clip_ratio": 1.6, "spur_dbc": -90.0}]
    worst = {"offset_ps": "magnitude", "clip_ratio": "both", "spur_dbc": "highest"}
    for order in (rows, rows[::-1]):
        figures = mismatch.summary(order, worst)
        assert figures["seeds"] == 3
        assert figures["offset_ps"] == 3.0
        assert figures["offset_mean_ps"] == pytest.approx(0.0)
        assert figures["offset_std_ps"] == pytest.approx(np.std([1.0, -3.0, 2.0], ddof=1))
        assert figures["clip_ratio_min"] == 1.4 and figures["clip_ratio_max"] == 1.6
        assert figures["spur_dbc"] == -70.0


def test_summary_refuses_missing_figures():
    worst = {"offset_ps": "magnitude"}
    for rows in ([], [{"offset_ps": 1.0}, {}], [{"offset_ps": float("nan")}]):
        with pytest.raises(ValueError):
            mismatch.summary(rows, worst)
    with pytest.raises(ValueError):
        mismatch.summary([{"offset_ps": 1.0}], {"offset_ps": "largest"})
