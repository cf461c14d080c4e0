"""Tests of the loop model"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg, signal

from niara import model

ROOT = Path(__file__).resolve().parents[1]
VOLTAGES = [0.15, 0.25, 0.35, 0.45, 0.55]
BAND4 = [4.78e9, 5.13e9, 5.795e9, 6.43e9, 6.805e9]


def typed_fit(**changes):
    """A fit typed from the tt figures of the loop and pump benches (band 4 rows scaled for bands 0 and 15)."""
    values = dict(corner="tt", vdd=0.7, f_ref=250e6,
                  bands={0: (VOLTAGES, [1.3555 * f for f in BAND4]), 15: (VOLTAGES, [0.578 * f for f in BAND4]),
                         4: (VOLTAGES, BAND4)},
                  pump_vctrl=[0.15, 0.55], pump_up=[25.5e-6, 25.5e-6], pump_dn=[25.5e-6, 25.5e-6], leakage=0.0,
                  r=1.5e3, c1=100e-12, c2=6e-12, t_rst=35.7e-12, delta_t=295.6e-12, w_lock=30e-12,
                  divider_delay=68.3e-12, vpreset=0.35)
    values.update(changes)
    return model.LoopFit(**values)


def test_filter_matches_state_space():
    print("constant current into R-C1-C2 against the matrix exponential")
    r, c1, c2, current, span = 1.5e3, 100e-12, 6e-12, 30e-6, 7e-9
    a = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    b = np.array([1 / c2, 0.0])
    start = np.array([0.30, 0.32])
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = a
    augmented[:2, 2] = b * current
    expected = (linalg.expm(augmented * span) @ np.append(start, 1.0))[:2]
    found = model.Filter(r, c1, c2).step(start[0], start[1], current, span)
    assert np.allclose(found, expected, rtol=0, atol=1e-9)

    # the integral of vctrl against a fine sum of the closed form
    times = np.linspace(0, span, 20001)
    samples = [model.Filter(r, c1, c2).vctrl_at(start[0], start[1], current, t) for t in times]
    assert model.Filter(r, c1, c2).area(start[0], start[1], current, span) == pytest.approx(
        np.trapezoid(samples, times), rel=1e-7)


def test_branch_filter_matches_state_space():
    print("constant current into the filter with the acquisition branch against the matrix exponential")
    r, c1, c2, r3, c3, current, span = 2.7e3, 100e-12, 5e-12, 8.1e3, 30e-12, 60e-6, 3e-9
    a = np.array([[-(1 / r + 1 / r3) / c2, 1 / (r * c2), 1 / (r3 * c2)],
                  [1 / (r * c1), -1 / (r * c1), 0.0],
                  [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[0, 3] = current / c2
    start = np.array([0.30, 0.32, 0.31])
    expected = (linalg.expm(augmented * span) @ np.append(start, 1.0))[:3]
    branch = model.BranchFilter(r, c1, c2, r3, c3)
    assert np.allclose(branch.step(start, current, span), expected, rtol=0, atol=1e-9)

    # the integral of vctrl against a fine sum
    times = np.linspace(0, span, 20001)
    samples = [branch.vctrl_at(start, current, t) for t in times]
    assert branch.area(start, current, span) == pytest.approx(np.trapezoid(samples, times), rel=1e-7)


def test_branch_takes_charge_only_in_acquisition():
    print("a pulse in acquisition leaves part of its charge on C3, and tracking leaves C3 alone")
    fit = typed_fit()
    loop = model.Loop(fit, 0.35, 0.35, 4, [1e-6], ratio=24)
    loop.set_controls(acq=True)
    loop.vctrl, loop.vc1, loop.vc3 = loop._filter_step(50e-6, 1e-9)
    loop.vctrl, loop.vc1, loop.vc3 = loop._filter_step(0.0, 200e-9)
    total = fit.c2 * loop.vctrl + fit.c1 * loop.vc1 + fit.acq_branch_c * fit.c1 * loop.vc3
    assert total - (fit.c2 + fit.c1 + fit.acq_branch_c * fit.c1) * 0.35 == pytest.approx(50e-15, rel=1e-6)
    assert loop.vc3 > 0.35
    held = loop.vc3
    loop.set_controls(acq=False)
    loop.vctrl, loop.vc1, loop.vc3 = loop._filter_step(50e-6, 1e-9)
    assert loop.vc3 == held


def test_branch_ratios_match_the_leaf():
    print("the fit's acquisition branch against xschem/leaves/loop_filter_acq.py and loop_filter.py")
    leaves = {}
    for name in ("loop_filter", "loop_filter_acq"):
        text = (ROOT / "xschem" / "leaves" / f"{name}.py").read_text()
        namespace = {}
        exec(compile(text, name, "exec"), namespace)
        leaves[name] = {part[0]: part for part in namespace["parts"]}

    def value(part):
        number = part[4].split("*")[0]
        return float(number[:-1]) * {"k": 1e3, "p": 1e-12}[number[-1]]

    # The branch's switch adds about 0.5k at tt, mid-rail.
    resistance = value(leaves["loop_filter_acq"]["R3"]) + 0.5e3
    assert resistance / value(leaves["loop_filter"]["R1"]) == pytest.approx(model.LoopFit.acq_branch_r, rel=0.02)
    assert value(leaves["loop_filter_acq"]["C3"]) / value(leaves["loop_filter"]["C1"]) == pytest.approx(
        model.LoopFit.acq_branch_c, rel=1e-9)


def test_divider_edge_after_ratio_periods():
    print("divider edge after exactly 24 periods with the pumps off")
    fit = typed_fit()
    vctrl = 0.40
    frequency = fit.frequency(4, vctrl)
    loop = model.Loop(fit, vctrl, vctrl, 4, [1e-6], ratio=24)
    kind, when = loop.next_edge()
    assert kind == "div"
    assert when == pytest.approx(24 / frequency + fit.divider_delay, abs=1e-15)

    # the new ratio takes effect from the next period
    loop.set_controls(ratio=20)
    _, second = loop.next_edge()
    _, third = loop.next_edge()
    assert second - when == pytest.approx(24 / frequency, abs=1e-15)
    assert third - second == pytest.approx(20 / frequency, abs=1e-15)


def test_zero_error_stays_zero():
    print("zero phase error at the lock point stays zero")
    fit = typed_fit()
    vctrl = fit.lock_vctrl(4, 6e9)
    run = model.cycles(fit, 4, vctrl, 60, 24, dither=False, acq=True, trk=True, start_error=0.0)
    assert np.max(np.abs(run["errors"])) < 0.01e-12


def test_sign_of_correction():
    print("a reference that leads pulls the divider edge in, one that lags pushes it out")
    fit = typed_fit()
    vctrl = fit.lock_vctrl(4, 6e9)
    for error in (20e-12, -20e-12):
        run = model.cycles(fit, 4, vctrl, 6, 24, dither=False, trk=True, start_error=error)
        moves = np.diff(run["errors"])
        assert np.all(np.sign(moves) == -np.sign(error))


def test_settling_follows_linear_poles():
    print("a 20 ps error settles as the linear loop's step response")
    fit = typed_fit()
    vctrl = fit.lock_vctrl(4, 6e9)
    step = 20e-12
    run = model.cycles(fit, 4, vctrl, 60, 24, dither=False, trk=True, start_error=step)
    up, dn = fit.pump(vctrl)
    gain = (up + dn) / 2 * fit.gain(4, vctrl) / 24
    tau = fit.r * fit.c1 * fit.c2 / (fit.c1 + fit.c2)
    total = fit.c1 + fit.c2
    # e/step = 1/(1 + G), G = I K_vco (1 + s R C1) / (N s^2 C (1 + s tau)), the charge averaged over T_ref
    numerator = [total * tau, total, 0, 0]
    denominator = [total * tau, total, gain * fit.r * fit.c1, gain]
    times = np.arange(60) / fit.f_ref
    _, response = signal.step((numerator, denominator), T=times)
    difference = np.max(np.abs(run["errors"] - step * response))
    print(f"largest difference {1e12 * difference:.2f} ps")
    assert difference < 0.1 * step

    # twice the pump would not pass
    doubled = model.cycles(typed_fit(pump_up=[51e-6, 51e-6], pump_dn=[51e-6, 51e-6]), 4, vctrl, 60, 24,
                           dither=False, trk=True, start_error=step)
    assert np.max(np.abs(doubled["errors"] - step * response)) > 0.2 * step


def test_crossover_known_answer():
    print("crossover of a loop whose zero and pole lie far from it: I R K_vco / (2 pi N)")
    fit = typed_fit(c1=10e-9, c2=0.2e-12)
    vctrl = fit.lock_vctrl(4, 6e9)
    analysis = model.linear(fit, 4, vctrl, 24)
    expected = 25.5e-6 * fit.r * fit.gain(4, vctrl) / (2 * math.pi * 24)
    assert analysis.crossover_hz == pytest.approx(expected, rel=0.02)
    assert 80 < analysis.phase_margin_deg < 90
    halved = model.linear(fit, 4, vctrl, 24, gain=0.5)
    assert halved.crossover_hz == pytest.approx(expected / 2, rel=0.02)


def test_bandwidth_is_closed_loop_3db():
    print("bandwidth: closed-loop -3 dB, above the crossover for a loop with some peaking")
    fit = typed_fit()
    vctrl = fit.lock_vctrl(4, 6e9)
    analysis = model.linear(fit, 4, vctrl, 24)
    index = np.searchsorted(analysis.frequencies, analysis.bandwidth_hz)
    assert abs(analysis.closed_loop[index]) == pytest.approx(1 / math.sqrt(2), abs=0.01)
    assert analysis.bandwidth_hz > analysis.crossover_hz
    assert 40 < analysis.phase_margin_deg < 70


def test_iid_mash_known_answers():
    print("clipped i.i.d. MASH 1-1-1: floor at c = 0.836, none unclipped, gain at c = 0.5")
    errors = model.iid_mash_error(2 ** 22, seed=7)
    floor = model.folded_floor(errors, 0.836)
    print(f"floor {floor:.5f} T_vco^2 a cycle")
    assert abs(10 * math.log10(floor / 0.0101)) < 1.0
    assert model.folded_floor(errors, 3.0) < 1e-3 * 0.0101
    assert model.clip_gain(errors, 0.5) == pytest.approx(0.479, abs=0.005)
    assert model.clip_gain(errors, 2.01) == 1.0


def test_mash_error_range():
    print("the modulator's error stays within 2 periods and its mean ratio is N.F")
    ratios = model.Mash111(20, 1024, dither=False).ratios(65536 + 2)
    assert ratios.min() >= 17 and ratios.max() <= 24
    assert np.mean(ratios[2:65538]) == pytest.approx(20 + 1024 / 65536, abs=1e-4)
    assert np.max(np.abs(model.mash_error(ratios, 20, 1024))) <= 2.0 + 1e-9


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_mash_matches_rtl(tmp_path):
    print("Python MASH 1-1-1 against rtl/mash111.sv in Icarus, every output")
    cases = [(24, 1, 0), (20, 1024, 1), (16, 65535, 1), (23, 12345, 0), (18, 32768, 1)]
    count = 3000
    bench = tmp_path / "mash_compare.sv"
    lines = ["`timescale 1ps/1ps", "module mash_compare;",
             "logic clk = 0, rst_n = 0, enable = 0, freeze = 0, dither_en = 0;",
             "logic [15:0] frac = 0; logic [4:0] ni = 0; logic signed [3:0] y; logic [4:0] ratio; logic large_error;",
             "mash111 dut (.clk, .rst_n, .enable, .freeze, .dither_en, .frac, .ni, .y, .ratio, .\\large (large_error));",
             "always #2000 clk = ~clk;", "initial begin"]
    for ni, frac, dither in cases:
        lines += [f"rst_n = 0; enable = 0; ni = {ni}; frac = {frac}; dither_en = {dither};",
                  "#1000 rst_n = 1; @(negedge clk); enable = 1;",
                  f"repeat ({count}) begin @(posedge clk); #1 $display(\"ratio %0d\", ratio); end",
                  "@(negedge clk);"]
    lines += ["$finish;", "end", "endmodule"]
    bench.write_text("\n".join(lines) + "\n")
    image = tmp_path / "mash.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "rtl" / "mash111.sv")],
                   check=True)
    printed = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    rtl = np.array([int(line.split()[1]) for line in printed.splitlines() if line.startswith("ratio ")])
    assert rtl.size == count * len(cases)
    for index, (ni, frac, dither) in enumerate(cases):
        python = model.Mash111(ni, frac, bool(dither)).ratios(count + 1)[1:]
        assert np.array_equal(python, rtl[index * count:(index + 1) * count]), (ni, frac, dither)


def test_fit_json_round_trip():
    print("a fit survives JSON and a garbled one fails")
    fit = typed_fit(pump_codes={3: 0.5})
    again = model.LoopFit.from_json(fit.to_json())
    assert again.frequency(9, 0.4) == pytest.approx(fit.frequency(9, 0.4))
    assert again.pump_scale(3) == 0.5
    with pytest.raises(model.ModelError):
        model.LoopFit.from_json(fit.to_json()[:-20])
    broken = fit.to_json().replace('"t_rst"', '"t_reset"')
    with pytest.raises(model.ModelError):
        model.LoopFit.from_json(broken)
    with pytest.raises(model.ModelError):
        typed_fit(delta_t=20e-12)
    with pytest.raises(model.ModelError):
        typed_fit(bands={4: ([0.2, 0.3], [6e9, 5e9])})


def test_band_interpolation_in_code():
    print("a band without a row takes its period between the rows by code")
    fit = typed_fit()
    period = 1 / fit.frequency(4, 0.35) + 2 / 11 * (1 / fit.frequency(15, 0.35) - 1 / fit.frequency(4, 0.35))
    assert fit.frequency(6, 0.35) == pytest.approx(1 / period)
    assert fit.frequency(4, 0.35) == pytest.approx(5.795e9)

    # a local row moves its band onto the measured points
    local = typed_fit(bands={0: (VOLTAGES, [1.3555 * f for f in BAND4]), 15: (VOLTAGES, [0.578 * f for f in BAND4]),
                             9: ([0.39, 0.41], [5.0e9, 5.1e9])})
    assert local.frequency(9, 0.39) == pytest.approx(5.0e9)
    assert local.frequency(9, 0.41) == pytest.approx(5.1e9)
    assert local.gain(9, 0.40) == pytest.approx(5e9, rel=0.05)
    assert fit.frequency(3, 0.35) > fit.frequency(4, 0.35) > fit.frequency(5, 0.35)


def test_spur_known_tone():
    print("a 0.01 rad phase tone is a -46.0 dBc spur, and the larger of two tones wins in either order")
    length = 4096
    index = np.arange(length)
    tone = 0.01 / (2 * math.pi) * np.sin(2 * math.pi * 64 / length * index)
    level, frequency = model.spur_dbc(tone, [64 / length])
    assert level == pytest.approx(20 * math.log10(0.005), abs=0.1)
    assert frequency == 64 / length

    small = 0.002 / (2 * math.pi) * np.sin(2 * math.pi * 256 / length * index)
    for frequencies in ([64 / length, 256 / length], [256 / length, 64 / length]):
        assert model.spur_dbc(tone + small, frequencies)[1] == 64 / length
        assert model.spur_dbc(3 * small + tone / 5, frequencies)[1] == 256 / length

    # a drift in phase is a frequency offset, not a spur
    assert model.spur_dbc(tone + 1e-3 * index, [64 / length])[0] == pytest.approx(level, abs=0.1)


def test_spur_refuses_bad_input():
    print("a short, non-finite or empty spur input fails")
    with pytest.raises(model.ModelError):
        model.spur_dbc(np.zeros(10), [0.1])
    broken = np.zeros(1024)
    broken[5] = np.nan
    with pytest.raises(model.ModelError):
        model.spur_dbc(broken, [0.1])
    with pytest.raises(model.ModelError):
        model.spur_dbc(np.zeros(1024), [])


def test_spur_frequencies_fold():
    print("fractional spur frequencies fold into half the reference")
    assert model.spur_frequencies(1 / 4, 1024, harmonics=3) == [0.25, 0.5]
    assert model.spur_frequencies(255 / 256, 1024, harmonics=1) == [1 / 256]
    assert model.spur_frequencies(1 / 65536, 1024, harmonics=1) == []


def test_window_follows_period():
    print("the window's chain part follows the oscillator period from where it was measured")
    fit = typed_fit(window_period=1 / 6e9)
    vctrl = fit.lock_vctrl(15, 4e9) or 0.35
    ratio = fit.frequency(15, vctrl) * (1 / 6e9)
    assert fit.clip_point(15, vctrl) == pytest.approx((295.6e-12 - 35.7e-12) / ratio)
    assert fit.window(15, vctrl) == pytest.approx(35.7e-12 + (295.6e-12 - 35.7e-12) / ratio)
    assert typed_fit().window(15, vctrl) == pytest.approx(295.6e-12)


def test_window_clips_net_charge_at_delta_t():
    print("both tracking pulses end at the window: the net charge follows the error up to Δt, then stops")
    fit = typed_fit()
    vctrl = fit.lock_vctrl(4, 6e9)
    charges = []
    for error in (100e-12, 280e-12, 400e-12, 600e-12):
        loop = model.Loop(fit, vctrl, vctrl, 4, [1e-9, 1e-6], ratio=24,
                          phase=24 - fit.frequency(4, vctrl) * (1e-9 + error - fit.divider_delay))
        loop.set_controls(trk=True)
        # the reference edge, this cycle's divider edge, then the next divider edge after the reset
        for _ in range(3):
            loop.next_edge()
        charges.append(loop.charge)
        assert loop.flags[0] == (error + fit.t_rst > fit.delta_t)
    up, _ = fit.pump(vctrl)
    assert charges[0] == pytest.approx(up * 100e-12, rel=1e-3)
    assert charges[1] == pytest.approx(up * 280e-12, rel=1e-3)
    assert charges[2] == pytest.approx(up * fit.delta_t, rel=1e-3)
    assert charges[3] == pytest.approx(up * fit.delta_t, rel=1e-3)


def test_mismatch_sets_integer_gain():
    print("in integer mode the weaker pump sets the gain, whichever it is; in fractional mode the mean")
    vctrl = 0.40
    strong = typed_fit(pump_up=[25e-6, 25e-6], pump_dn=[12.5e-6, 12.5e-6])
    weak = typed_fit(pump_up=[12.5e-6, 12.5e-6], pump_dn=[25e-6, 25e-6])
    for fit in (strong, weak):
        assert model.linear(fit, 4, vctrl, 24).current == pytest.approx(12.5e-6)
        assert model.linear(fit, 4, vctrl, 20 + 1 / 64).current == pytest.approx(18.75e-6)

    # the event model parks the loop where the weaker pump's pulse carries the error
    run = model.cycles(strong, 4, strong.lock_vctrl(4, 6e9), 400, 24, dither=False, trk=True)
    assert run["errors"][-1] == pytest.approx(-strong.t_rst, abs=1e-12)
