# Cold starts and closed-loop cases under cocotb
import json
import sys
from pathlib import Path

import pytest

from niara import coldstart
from niara.model import LoopFit, ModelError

ROOT = Path(__file__).resolve().parents[1]
TYPED = ROOT / "tests" / "cases" / "model_tt.json"


@pytest.fixture(scope="module")
def fit():
    return coldstart.typed_fit(TYPED)


def result(name, lock_us=None, passed=True, expect="lock"):
    entry = {"name": name, "passed": passed, "reason": "" if passed else "late", "expect": expect,
             "ref_cycles": 100, "seconds": 1.0}
    if lock_us is not None:
        entry["lock_us"] = lock_us
    return entry


# typed parameter set
def test_typed_set_loads(fit):
    print("typed tt set: band 0 top", fit.frequency(0, 0.55))
    assert fit.corner == "tt"
    assert fit.frequency(0, 0.55) == pytest.approx(9.1962e9)
    assert fit.frequency(15, 0.15) == pytest.approx(2.7979e9)


def test_typed_set_without_source_fails(tmp_path):
    data = json.loads(TYPED.read_text())
    del data["source"]
    path = tmp_path / "bare.json"
    path.write_text(json.dumps(data))
    with pytest.raises(coldstart.ColdStartError):
        coldstart.typed_fit(path)


def test_garbled_typed_set_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(TYPED.read_text().replace('"r": 1500.0', '"r": "fifteen hundred"'))
    with pytest.raises(ModelError):
        coldstart.typed_fit(path)


# band table scaling
def test_band_scale_puts_band_0_top_on_target(fit):
    factor = coldstart.band_scale(fit, 0, 6.0e9)
    print("band 0 scale for 6 GHz:", factor)
    assert factor == pytest.approx(6.0e9 / 9.1962e9)


def test_band_scale_uses_band_15_bottom(fit):
    assert coldstart.band_scale(fit, 15, 4.0e9) == pytest.approx(4.0e9 / 2.7979e9)


def test_scaled_fit_moves_every_band(fit):
    case = {"band_edge": {"band": 0, "hz": 6.0e9}}
    scaled = coldstart.scaled_fit(fit, case)
    assert isinstance(scaled, LoopFit)
    assert scaled.frequency(0, 0.55) == pytest.approx(6.0e9)
    ratio = scaled.frequency(9, 0.35) / fit.frequency(9, 0.35)
    assert ratio == pytest.approx(6.0e9 / 9.1962e9)
    assert coldstart.scaled_fit(fit, {}) is fit


def test_scaled_fit_at_vdd(fit):
    scaled = coldstart.scaled_fit(fit, {"band_edge": {"band": 0, "hz": 5.0e9, "vctrl": "vdd"}})
    assert scaled.frequency(0, fit.vdd) == pytest.approx(5.0e9)
    assert scaled.frequency(0, 0.55) < 5.0e9


# corner cases
def test_corner_cases_add_end_bands_at_ss_and_ff():
    names = {corner: [case["name"] for case in coldstart.corner_cases(corner)] for corner in ("tt", "ss", "ff")}
    print(names)
    assert len(names["tt"]) == 3
    assert len(names["ss"]) == 5 and len(names["ff"]) == 5
    ss = coldstart.corner_cases("ss")
    assert [case.get("expect", "lock") for case in ss].count("cal_fail") == 1
    short = [case for case in ss if case.get("expect") == "cal_fail"][0]
    assert short["band_edge"]["hz"] == pytest.approx(6.0e9 / 1.1)
    long = [case for case in coldstart.corner_cases("ff") if case.get("expect") == "cal_fail"][0]
    assert long["band_edge"]["hz"] == pytest.approx(4.4e9)


# figures
def test_slowest_lock_in_both_orders():
    first = [result("a", 8.0), result("b", 11.5), result("c", expect="cal_fail")]
    assert coldstart.slowest_lock(first) == 11.5
    assert coldstart.slowest_lock(list(reversed(first))) == 11.5


def test_slowest_lock_without_a_time_fails():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.slowest_lock([result("a", 8.0), result("b")])
    with pytest.raises(coldstart.ColdStartError):
        coldstart.slowest_lock([])


def test_slowest_lock_keeps_a_late_lock():
    assert coldstart.slowest_lock([result("a", 8.0), result("b", 25.0, passed=False)]) == 25.0


def test_slowest_lock_with_a_failed_cal_fail_case_fails():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.slowest_lock([result("a", 8.0), result("b", passed=False, expect="cal_fail")])


def test_timing_counts_from_reset_release():
    entry = dict(result("a", 7.0), events_us={"reset_release": 0.01, "preset": 0.05, "ring_start": 0.21,
                                              "preset_en": 0.25, "search": 2.75, "acquire": 7.2,
                                              "lock": 7.71},
                 steps=[{"band": 8, "start_us": 2.82, "end_us": 3.87, "count": 230}])
    phases, steps = coldstart.timing(entry)
    assert phases["preset"] == pytest.approx(0.24)
    assert phases["search"] == pytest.approx(2.74)
    assert phases["lock"] == pytest.approx(7.70)
    assert steps[0]["start_us"] == pytest.approx(2.81) and steps[0]["count"] == 230


def test_timing_without_reset_fails():
    with pytest.raises(KeyError):
        coldstart.timing(dict(result("a"), events_us={"lock": 7.0}, steps=[]))


# runs under cocotb
def test_short_case_end_to_end(fit, tmp_path):
    case = {"name": "short", "kind": "short_run", "ni": 20, "frac": 0, "cycles": 300, "cycle_limit": 400}
    results = coldstart.run_cases(fit, tmp_path, [case])
    print(coldstart.describe(results[0]))
    assert results[0]["passed"], results[0]["reason"]
    assert results[0]["mode"] == "preset"
    assert 300 < results[0]["ref_cycles"] < 320

    # the ring runs at band 8 and vpreset from the bias start-up on, divided by 20
    events = results[0]["events_us"]
    end_us = 0.004 * results[0]["ref_cycles"]
    expected = (end_us - events["ring_start"]) * 1e-6 * fit.frequency(8, fit.vpreset) / 20
    print(f"divider edges {results[0]['div_edges']}, expected {expected:.1f}")
    assert abs(results[0]["div_edges"] - expected) < 2


def test_failing_case_is_reported(fit, tmp_path):
    case = {"name": "never", "kind": "cold_start", "ni": 20, "frac": 0, "lock_limit_us": 1.0,
            "cycle_limit": 600}
    results = coldstart.run_cases(fit, tmp_path, [case])
    print(coldstart.describe(results[0]))
    assert not results[0]["passed"]
    assert results[0]["error"] == "cycle limit"
    with pytest.raises(coldstart.ColdStartError):
        coldstart.cold_start(fit, tmp_path / "again", [case])


def test_missing_cocotb_fails(fit, tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", None)
    case = {"name": "short", "kind": "short_run", "ni": 20, "frac": 0, "cycles": 100}
    with pytest.raises(coldstart.ColdStartError, match="cocotb"):
        coldstart.run_cases(fit, tmp_path, [case])


def test_unknown_case_kind_fails(fit, tmp_path):
    case = {"name": "unknown_kind", "kind": "no_such_kind", "ni": 20, "frac": 0, "cycle_limit": 100}
    results = coldstart.run_cases(fit, tmp_path, [case])
    print(coldstart.describe(results[0]))
    assert not results[0]["passed"] and results[0]["error"] == "crash"
    with pytest.raises(coldstart.ColdStartError):
        coldstart.cold_start(fit, tmp_path / "again", [case])


class GarbledFit:
    def to_json(self):
        return "{"


def test_missing_result_fails(fit, tmp_path, monkeypatch):
    monkeypatch.setattr(coldstart, "scaled_fit", lambda fit, case: GarbledFit())
    case = {"name": "garbled_fit", "kind": "short_run", "ni": 20, "frac": 0, "cycles": 100}
    with pytest.raises(coldstart.ColdStartError):
        coldstart.run_cases(fit, tmp_path, [case])
    results = coldstart.run_cases(fit, tmp_path / "kept", [case], keep_going=True)
    assert not results[0]["passed"] and results[0]["error"] == "not run"


# harness parts
@pytest.fixture(scope="module")
def harness():
    sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
    import closed_loop
    return closed_loop


def edges(reference, count):
    source = iter(reference)
    return [round(next(source) * 1e9, 3) for _ in range(count)]


def test_reference_gap_drops_edges(harness):
    reference = harness.Reference(4e-9, 4e-9)
    reference.gap_at, reference.gap_periods = 3, 5
    assert edges(reference, 5) == [4.0, 8.0, 12.0, 36.0, 40.0]


def test_reference_step_changes_period(harness):
    reference = harness.Reference(4e-9, 4e-9)
    reference.step_at, reference.step_period = 2, 4e-9 / 1.005
    times = edges(reference, 5)
    assert times[:3] == [4.0, 8.0, 12.0]
    assert times[4] - times[3] == pytest.approx(3.980, abs=1e-3)
    assert times[3] - times[2] == pytest.approx(3.980, abs=1e-3)


class Signal:
    def __init__(self, value=0):
        self.value = value


class Bus:
    def __init__(self):
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "pslverr"):
            setattr(self, name, Signal())
        self.prdata = Signal(0x1234)


def test_apb_write_then_read(harness):
    bus = Bus()
    apb = harness.Apb(bus)
    apb.write(0x04, 0x0400_0014)
    apb.read(0x0C)
    seen = []
    for _ in range(6):
        apb.step()
        seen.append((bus.psel.value, bus.penable.value, bus.pwrite.value, bus.paddr.value))
    print(seen)
    assert seen[0] == (1, 0, 1, 0x04) and seen[1] == (1, 1, 1, 0x04)
    assert seen[2] == (1, 0, 0, 0x0C) and seen[3] == (1, 1, 0, 0x0C)
    assert seen[4][:2] == (0, 0) and not apb.busy
    assert apb.reads == [(0x0C, 0x1234)] and apb.refused == []


def test_apb_records_a_refused_write(harness):
    bus = Bus()
    apb = harness.Apb(bus)
    apb.write(0x04, 25)
    apb.step()
    apb.step()
    bus.pslverr.value = 1
    apb.step()
    assert apb.refused == [(0x04, 25)]


class Pending:
    def __init__(self, up_start, dn_start, t_rst=36e-12, window=296e-12):
        self.up_start, self.dn_start = up_start, dn_start
        self.reset_at = max(up_start, dn_start) + t_rst
        self.window_width = window


def test_pfd_result_known_answers(harness, fit):
    t_rst = fit.t_rst
    assert harness.pfd_result(Pending(0.0, 20e-12, t_rst), fit)[1:] == (False, True)
    assert harness.pfd_result(Pending(20e-12, 0.0, t_rst), fit)[1:] == (False, True)
    assert harness.pfd_result(Pending(0.0, 100e-12, t_rst), fit)[1:] == (False, False)

    # the pulse is the error plus t_rst wide, so it clips just past the window less t_rst
    for window in (296e-12, 148e-12):
        clip_point = window - t_rst
        assert harness.pfd_result(Pending(0.0, clip_point - 1e-12, t_rst, window), fit)[1] is False
        assert harness.pfd_result(Pending(0.0, clip_point + 1e-12, t_rst, window), fit)[1] is True
        assert harness.pfd_result(Pending(clip_point + 1e-12, 0.0, t_rst, window), fit)[1] is True
    assert harness.pfd_result(Pending(0.0, 20e-12, t_rst), fit)[0] == pytest.approx(20e-12 + t_rst)

    idle = Pending(0.0, 0.0)
    idle.reset_at = None
    assert harness.pfd_result(idle, fit) is None


def test_pfd_result_matches_the_model(harness, fit):
    from niara.model import Loop

    # a window measured at 6 GHz, so that it widens at band 8
    data = json.loads(fit.to_json())
    data["window_period"] = 1 / 6.0e9
    fit = LoopFit.from_json(json.dumps(data))
    assert fit.window(8, fit.vpreset) > 1.2 * fit.delta_t

    # a free-running loop at band 8 against a 250 MHz reference, pumps parked
    reference = (4e-9 * (index + 1) for index in range(400))
    loop = Loop(fit, fit.vpreset, fit.vpreset, 8, reference, ratio=18)
    loop.set_controls(ratio=18)
    predicted, compared, seen = {}, 0, set()
    for _ in range(600):
        loop.next_edge()
        closing = harness.pfd_result(loop, fit)
        if closing is not None:
            predicted[closing[0]] = closing[1:]
        clip, near, valid = loop.flags
        if valid in predicted:
            assert predicted.pop(valid) == (clip, near)
            compared += 1
            seen.add((clip, near))
    print(f"{compared} PFD cycles compared, flag pairs {sorted(seen)}")
    assert compared > 100
    assert {(True, False), (False, False), (False, True)} <= seen


# the logic bench's count
@pytest.fixture(scope="module")
def logic_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("logic_bench_cases", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_bench_counts_failed_cases(logic_bench, tmp_path, monkeypatch):
    found = [dict(result("a", 9.0), lor_periods=2.5), result("b", passed=False), result("c", 9.5)]
    monkeypatch.setattr(logic_bench.coldstart, "run_cases", lambda *args, **kwargs: found)
    failed, latencies = logic_bench.model_cases(tmp_path)
    assert (failed, latencies) == (1, [2.5])


def test_logic_bench_counts_every_case_when_none_can_run(logic_bench, tmp_path, monkeypatch):
    def refuse(*args, **kwargs):
        raise coldstart.ColdStartError("cocotb is not installed")

    monkeypatch.setattr(logic_bench.coldstart, "run_cases", refuse)
    failed, latencies = logic_bench.model_cases(tmp_path)
    assert failed == len(logic_bench.MODEL_CASES) and latencies == []
