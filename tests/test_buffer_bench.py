# Buffer bench enable schedule

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("buffer_bench", ROOT / "benches" / "buffer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 1 / 6.0e9
ALIGNED = [103.3e-12, 109.0e-12, 103.3e-12 + 10e-15, 109.0e-12 + 10e-15]


@pytest.fixture
def toggles():
    return np.array(bench.toggle_times(PERIOD, ALIGNED))


def test_count_ends_enabled(toggles):
    print(f"{toggles.size} toggles")
    assert toggles.size == bench.SWEEP + len(ALIGNED) + 1
    assert toggles.size % 2 == 1


def test_sweep_spacing(toggles):
    gaps = np.diff(toggles[:bench.SWEEP])
    step = bench.HOLD * PERIOD + PERIOD / (bench.SWEEP - 1)
    assert toggles[0] == pytest.approx(bench.SETTLE * PERIOD, rel=1e-12)
    assert np.allclose(gaps, step, rtol=1e-9, atol=0)


@pytest.mark.parametrize("first", [0, 1])
def test_sweep_covers_period(toggles, first):
    # rising enables are the even toggles, falling ones the odd
    phase = np.sort(np.mod(toggles[first:bench.SWEEP:2] - toggles[first], PERIOD)) / PERIOD
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1]]))
    print(f"{'falling' if first else 'rising'}: {phase.size} phases, widest gap {gaps.max():.4f}")
    assert gaps.max() <= 2 / (bench.SWEEP - 1) + 1e-9
    assert gaps.max() >= 2 / (bench.SWEEP - 1) - 1e-9


def test_aligned_phases(toggles):
    aligned = toggles[bench.SWEEP:bench.SWEEP + len(ALIGNED)]
    phase = aligned - np.floor(aligned / PERIOD + 1e-6) * PERIOD
    assert np.allclose(phase, ALIGNED, rtol=0, atol=1e-18)
    assert aligned[0] - toggles[bench.SWEEP - 1] >= bench.HOLD * PERIOD


def test_toggles_leave_time_to_pass(toggles):
    # every change must clear both flops and the latch before the next one
    gaps = np.diff(toggles)
    print(f"shortest gap {gaps.min() / PERIOD:.3f} periods")
    assert gaps.min() > (bench.HOLD - 1) * PERIOD
    assert bench.HOLD >= 3


class FakeFlop:
    """First flop that captures an enable moved before decision (a phase) in its probe period."""

    def __init__(self, decision):
        self.decision = decision
        self.calls = 0

    def __call__(self, env, freq, when, rising, vdd):
        self.calls += 1
        origin = bench.PROBE / freq
        return when - origin < self.decision


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("decision, near, calls", [
    (103.3e-12, None, 2 + bench.BISECT),
    (109.0e-12, 103.3e-12, 2 + bench.BISECT - 4),
    (103.3e-12, 109.0e-12, 3 + bench.BISECT),
    (109.0e-12, 90.0e-12, 4 + bench.BISECT),
    (40.0e-12, 103.3e-12, 3 + bench.BISECT),
])
def test_bisection_brackets_decision(monkeypatch, rising, decision, near, calls):
    flop = FakeFlop(decision)
    monkeypatch.setattr(bench, "captured", flop)
    early, late = bench.sampling_edge({}, 6.0e9, rising, 0.7, near=near)
    print(f"bracket {early * 1e12:.4f} to {late * 1e12:.4f} ps in {flop.calls} runs")
    assert early < decision <= late
    assert late - early == pytest.approx(PERIOD / 2 ** bench.BISECT, rel=1e-6)
    assert flop.calls == calls


def test_bisection_fails_without_decision(monkeypatch):
    flop = FakeFlop(2 * PERIOD)
    monkeypatch.setattr(bench, "captured", flop)
    with pytest.raises(SystemExit):
        bench.sampling_edge({}, 6.0e9, True, 0.7)


def probe_wave(en_level, q1_level, freq=6.0e9):
    time = np.linspace(0, (bench.PROBE + 1.6) / freq, 200)
    return {"time": time,
            "v(xgate.en)": np.full(time.size, 0.7 * en_level),
            "v(xgate.q1)": np.full(time.size, 0.7 * q1_level)}


@pytest.mark.parametrize("rising, en, q1, expected", [
    (True, 0, 1, True),
    (True, 0, 0, False),
    (False, 1, 0, True),
    (False, 1, 1, False),
])
def test_probe_reads_first_flop(monkeypatch, rising, en, q1, expected):
    monkeypatch.setattr(bench, "simulate", lambda *args: probe_wave(en, q1))
    assert bench.captured({}, 6.0e9, bench.PROBE / 6.0e9, rising, 0.7) == expected


@pytest.mark.parametrize("rising, en", [(True, 1), (False, 0)])
def test_probe_refuses_wrong_gate_state(monkeypatch, rising, en):
    # the gate must be stopped before a rising enable and running before a falling one
    monkeypatch.setattr(bench, "simulate", lambda *args: probe_wave(en, 1 - en))
    with pytest.raises(SystemExit):
        bench.captured({}, 6.0e9, bench.PROBE / 6.0e9, rising, 0.7)


@pytest.mark.parametrize("freq", [4.0e9, 6.0e9, 7.5e9])
def test_decks_share_start_and_limit(monkeypatch, freq):
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "start": {"clk": 0.5, "xgate.q1": 0.7}}
    decks = []
    monkeypatch.setattr(bench, "simulate", lambda *args: decks.append(bench.deck(env, *args[1:])) or probe_wave(0, 1))
    bench.captured(env, freq, bench.PROBE / freq, True, 0.7)
    gating = bench.deck(env, freq, [1e-9], 2e-9, ["v(out)"], "gating")
    limit = 1 / (200 * freq)
    for text in (decks[0], gating):
        lines = text.splitlines()
        tran = next(line for line in lines if line.startswith(".tran")).split()
        print(f"{freq / 1e9:g} GHz: {' '.join(tran)}")
        assert float(tran[1]) == pytest.approx(limit, rel=1e-6)
        assert float(tran[4]) == pytest.approx(limit, rel=1e-6)
        assert ".ic v(clk)=5.000000000e-01" in lines
        assert ".ic v(xgate.q1)=7.000000000e-01" in lines
        assert ".option method=trap" in lines


def test_source_nodes_carry_wire_load():
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    lines = bench.deck(env, 6.0e9, [1e-9], 2e-9, ["v(out)"], "gating").splitlines()
    loads = {line.split()[1] for line in lines if line.startswith("c") and line.split()[-1] == "{cwire}"}
    print("wire loads on", sorted(loads))
    assert loads == {"spr", "snr", "ser"}


def test_start_deck_is_an_operating_point():
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "start": {"clk": 0.5}}
    lines = bench.deck(env, 6.0e9, [], 0.0, [], "start", analysis="op").splitlines()
    assert "op" in lines and "write start.raw" in lines
    assert not any(line.startswith((".tran", ".ic")) for line in lines)
