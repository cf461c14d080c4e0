"""Tests of the model's hold run, lock rule and lock charge"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from niara import model, model_fit
from niara.model import ModelError
from test_model import typed_fit

ROOT = Path(__file__).resolve().parents[1]


def pfd_pattern():
    """Near and clip by cycle: a lock, clips inside the settle span, a loss after it, and random cycles."""
    generator = np.random.default_rng(7)
    near = [0] * 5 + [1] * 10 + [0] + [1] * 30
    clip = [0] * len(near)
    near += [0] * 20
    clip += [1, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    near += [1] * 140 + [0, 1, 0, 1, 1, 0, 1, 1, 0] + [1] * 40
    clip += [0] * 189
    near += generator.integers(0, 2, 60).tolist() + [1] * 200 + [int(value) for value in generator.random(60) < 0.8]
    clip += generator.integers(0, 2, 60).tolist() + [0] * 200 + [int(value) for value in generator.random(60) < 0.1]
    return near, clip


def test_lock_rule_matches_rtl(tmp_path):
    print("LockDetect against rtl/lock_detect.sv in Icarus, lock after every reference edge")
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    near, clip = pfd_pattern()
    lines = ["`timescale 1ps/1ps", "module lock_compare;",
             "logic clk = 0, rst_n = 1, restart = 0, fractional = 0, near = 0, clip = 0, large_error = 0;",
             "logic lock;",
             "lock_detect dut (.clk, .rst_n, .restart, .fractional, .near, .clip, .\\large (large_error),",
             "                 .preload(4'd0), .lock_clips(7'd2), .loss_clips(7'd12), .lock);",
             "always #2000 clk = ~clk;", "initial begin", "#10 rst_n = 0;", "#4990 rst_n = 1;"]

    # Reset covers one rising edge, which loads the run count, and ends before edge 0, so the valid
    # flops first pass a result at edge 2, as in the model. Each result arrives just after its rising
    # edge, as the PFD gives it.
    for value, clipped in zip(near, clip):
        lines += ["@(posedge clk); #1 $display(\"lock %0d\", lock);", f"#99 near = {value}; clip = {clipped};"]
    lines += ["$finish;", "end", "endmodule"]
    bench = tmp_path / "lock_compare.sv"
    bench.write_text("\n".join(lines) + "\n")
    image = tmp_path / "lock.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "rtl" / "lock_detect.sv")],
                   check=True)
    printed = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    rtl = [int(line.split()[1]) for line in printed.splitlines() if line.startswith("lock ")]
    assert len(rtl) == len(near)

    # the model sees cycle j - 2 at edge j
    detector = model.LockDetect()
    found, acquiring = [], []
    for edge in range(len(near)):
        back = edge - 2
        acquiring.append(detector.edge((clip[back], near[back]) if back >= 0 else None))
        found.append(int(detector.lock))
    print(f"{len(near)} edges, lock rose {sum(np.diff([0] + rtl) > 0)} times and fell {sum(np.diff([0] + rtl) < 0)}")
    assert found == rtl
    assert sum(np.diff([0] + rtl) > 0) >= 2 and sum(np.diff([0] + rtl) < 0) >= 2

    # the sequencer's register drops acq_en one edge after the detector's lock, then hands over in steps
    expected, cycle = [], model.HANDOVER_CYCLES
    for before in [0] + rtl[:-1]:
        expected.append(not before or model.handover_pulse(cycle))
        cycle = 0 if not before else min(cycle + 1, model.HANDOVER_CYCLES)
    assert acquiring == expected
    assert sum(acquiring[index] and not acquiring[index - 1] for index in range(1, len(acquiring))) > 2


def test_handover_pattern():
    print("acquisition pulses of the hand-over: 16 every second cycle, 8 every fourth, none after")
    pulses = [model.handover_pulse(cycle) for cycle in range(model.HANDOVER_CYCLES + 10)]
    assert not pulses[0]
    assert sum(pulses[:model.HANDOVER_HALF]) == 16 and sum(pulses[model.HANDOVER_HALF:]) == 8
    assert not any(pulses[model.HANDOVER_CYCLES:])

    # a preloaded lock count drops acq_en once
    detector = model.LockDetect(preload=15)
    acquiring = [detector.edge((False, True)) for _ in range(80)]
    assert acquiring.index(False) == 1 and not any(acquiring[1:])


def test_settling_case_hands_over_at_the_flag():
    print("settling case on the typed fit: the acquisition pump goes off at the flag and the error settles")
    fit = typed_fit()
    detector = model.LockDetect()
    run = model.cycles(fit, 4, fit.lock_vctrl(4, 6e9), 200, 24, dither=False, acq=True, start_error=50e-12,
                       lock=detector)
    errors = run["errors"]
    first_near = int(np.argmax(np.abs(errors) <= fit.w_lock))
    print(f"first near cycle {first_near + 1}, flag at cycle {detector.flag_edge + 1}, last error "
          f"{1e12 * errors[-1]:.2f} ps")
    assert detector.flag_edge == first_near + 18
    assert detector.acq_off_edge == detector.flag_edge
    assert detector.lock and not run["loop"].acq
    assert abs(errors[-1]) < 2e-12


def test_lock_charge_sets_static_offset():
    print("a short-pulse charge parks the tracking loop at -q / I")
    charge = 0.1e-15
    fit = typed_fit(lock_charge=charge)
    run = model.cycles(fit, 4, fit.lock_vctrl(4, 6e9), 600, 24, dither=False)
    offset = np.mean(run["errors"][-50:])
    expected = -charge / fit.pump(0.35)[0]
    print(f"offset {1e12 * offset:.3f} ps, expected {1e12 * expected:.3f} ps")
    assert offset == pytest.approx(expected, rel=0.05)
    without = model.cycles(typed_fit(), 4, fit.lock_vctrl(4, 6e9), 600, 24, dither=False)
    assert abs(np.mean(without["errors"][-50:])) < 0.05e-12


def test_lock_charge_survives_json():
    print("lock_charge goes through JSON, and a non-number fails")
    fit = typed_fit(lock_charge=-0.05e-15)
    assert model.LoopFit.from_json(fit.to_json()).lock_charge == pytest.approx(-0.05e-15)
    with pytest.raises(model.ModelError):
        typed_fit(lock_charge=float("nan"))


def test_fitted_lock_charge_interpolates():
    print("lock charge between the pulsed widths, and a width outside them fails")
    rows = [(15e-12, 0.01e-15), (25e-12, 0.03e-15), (35e-12, 0.02e-15)]
    assert model_fit.fitted_lock_charge(rows, 30e-12) == pytest.approx(0.025e-15)
    with pytest.raises(ModelError):
        model_fit.fitted_lock_charge(rows, 40e-12)
    with pytest.raises(ModelError):
        model_fit.fitted_lock_charge(rows[:1], 15e-12)


def test_lock_schedule_windows_apart():
    print("each pulse pair's charge window closes before the next opens, after the quiet span")
    pulses, stop = model_fit.lock_schedule()
    windows = [window for _, _, window in pulses]
    assert windows[0][0] >= model_fit.LOCK_QUIET[1]
    assert all(first[1] <= second[0] for first, second in zip(windows, windows[1:]))
    assert windows[-1][1] <= stop
    assert [width for width, _, _ in pulses] == list(model_fit.LOCK_WIDTHS)


def test_acquisition_loop_crosses_higher():
    print("both pumps on: the crossover rises, and the acquisition branch holds the margin")
    fit = typed_fit(c2=12e-12)
    bare = typed_fit(c2=12e-12, acq_branch_r=0.0, acq_branch_c=0.0)
    vctrl = fit.lock_vctrl(4, 6e9)
    tracking = model.linear(fit, 4, vctrl, 24)
    acquiring = model.linear(fit, 4, vctrl, 24, gain=1 + fit.acq_ratio)
    unbranched = model.linear(bare, 4, vctrl, 24, gain=1 + fit.acq_ratio)
    print(f"tracking {tracking.crossover_hz / 1e6:.2f} MHz {tracking.phase_margin_deg:.1f} deg, acquisition "
          f"{acquiring.crossover_hz / 1e6:.2f} MHz {acquiring.phase_margin_deg:.1f} deg, without the branch "
          f"{unbranched.crossover_hz / 1e6:.2f} MHz {unbranched.phase_margin_deg:.1f} deg")
    assert acquiring.crossover_hz > 2 * tracking.crossover_hz
    assert unbranched.phase_margin_deg < tracking.phase_margin_deg
    assert acquiring.phase_margin_deg > unbranched.phase_margin_deg + 5

    # an explicit mode overrides the gain's reading
    assert model.linear(fit, 4, vctrl, 24, gain=1 + fit.acq_ratio, acquisition=False).phase_margin_deg == \
        pytest.approx(unbranched.phase_margin_deg)
