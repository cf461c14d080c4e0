"""Tests of the loop-gain calibration and its loop arithmetic"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from niara import calibration as cal

ROOT = Path(__file__).resolve().parents[1]

HARNESS = """`timescale 1ps/1ps
module gain_code_harness;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [10:0] count_low, count_high;
    logic [3:0] code;
    logic done;
    int file, low, high, waited;

    gain_code #(.BASE({base}), .GAIN_Q16({gain})) dut (.*);

    always #2000 clk = !clk;

    initial begin
        file = $fopen("{pairs}", "r");
        #5000 rst_n = 1'b1;
        while ($fscanf(file, "%d %d", low, high) == 2) begin
            @(negedge clk);
            count_low = low;
            count_high = high;
            start = 1'b1;
            @(negedge clk) start = 1'b0;
            for (waited = 0; waited < 40 && !done; waited++)
                @(negedge clk);
            if (done)
                $display("code %0d %0d %0d", low, high, code);
            else
                $display("stuck %0d %0d", low, high);
        end
        $finish;
    end
endmodule
"""


def rtl_codes(folder, pairs, base=cal.BASE, gain=cal.GAIN_Q16):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed, so the RTL cannot be compared"
    listing = folder / "pairs.txt"
    listing.write_text("".join(f"{low} {high}\n" for low, high in pairs))
    harness = folder / "gain_code_harness.sv"
    harness.write_text(HARNESS.replace("{base}", str(base)).replace("{gain}", str(gain))
                       .replace("{pairs}", str(listing)))
    image = folder / "harness.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "gain_code_harness",
                            ROOT / "rtl" / "gain_code.sv", harness], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    lines = [line.split() for line in ran.stdout.splitlines() if line.startswith(("code", "stuck"))]
    assert len(lines) == len(pairs), "the harness did not answer every pair"
    assert all(line[0] == "code" for line in lines), "the RTL did not finish a choice"
    return [int(line[3]) for line in lines]


def test_rtl_and_python_choose_the_same_codes(tmp_path):
    rng = np.random.default_rng(7)
    pairs = [(256, 276), (256, 256), (256, 250), (0, 0), (0, 5), (2047, 2047), (1, 2047), (2047, 0)]
    pairs += [(int(low), int(low + rise)) for low, rise in zip(rng.integers(150, 700, 300), rng.integers(-3, 80, 300))
              if low + rise < 2048]
    # every tie between two codes, where rounding could differ
    for code in range(16):
        for rise in (10, 16, 20, 32):
            doubled = 16 * (2 * (cal.BASE + code) + 1) * rise
            if doubled % (2 * cal.GAIN_Q16) == 0 and doubled // (2 * cal.GAIN_Q16) < 2048 - rise:
                low = doubled // (2 * cal.GAIN_Q16)
                pairs.append((low, low + rise))
    print(f"comparing {len(pairs)} count pairs", flush=True)
    expected = [cal.choose_code(low, high) for low, high in pairs]
    assert rtl_codes(tmp_path, pairs) == expected
    assert len(set(expected)) == 16, "the pairs do not reach every code"


def test_code_known_answers():
    # 15/16 x 256 / 20 = 12 = BASE + 6
    assert cal.choose_code(256, 276) == 6
    # 15/16 x 256 / 10 = 24, beyond the top, and a count with no rise
    assert cal.choose_code(256, 266) == 15
    assert cal.choose_code(256, 256) == 15
    assert cal.choose_code(256, 200) == 15
    # 15/16 x 256 / 40 = 6 = BASE + 0
    assert cal.choose_code(256, 296) == 0
    # A doubled rise halves the scale: 12 becomes 6, so the code falls by 6.
    assert cal.choose_code(256, 276) - cal.choose_code(256, 296) == 6
    # the halfway point between codes 5 and 6 (scale 11.5) rounds down
    assert cal.choose_code(368, 398) == 5
    assert cal.choose_code(369, 399) == 6
    # 15/16 x 256 / 26 = 9.2 rounds to code 3
    assert cal.choose_code(256, 282) == 3


def test_code_follows_the_counts_in_both_orders():
    assert cal.choose_code(256, 270) > cal.choose_code(256, 290)
    assert cal.choose_code(256, 290) < cal.choose_code(256, 270)
    assert cal.choose_code(270, 256) == 15


@pytest.mark.parametrize("low, high", [(-1, 10), (10, 2048), (1.5, 10), ("256", 270), (None, 1)])
def test_bad_counts_fail(low, high):
    with pytest.raises(cal.CalibrationError):
        cal.choose_code(low, high)


def test_scale_and_count():
    assert cal.pump_scale(cal.REFERENCE_CODE) == 1.0
    assert cal.pump_scale(0) == pytest.approx(6 / 11)
    assert cal.pump_scale(15) == pytest.approx(21 / 11)
    with pytest.raises(cal.CalibrationError):
        cal.pump_scale(16)
    assert cal.count(6.0e9, 24) == 256
    assert cal.count(6.0e9 * 1.08, 24) == 276
    assert cal.count(5.99e9, 24) == 255
    with pytest.raises(cal.CalibrationError):
        cal.count(0.0, 24)
    assert cal.code_for(6.0e9, 6.0e9 * 1.08, 24) == 6


def second_order(r=1.5e3, c1=100e-12, i_cp=25e-6, kvco=6e9, n=24):
    """A loop with no C2 and no delay, whose figures have closed forms."""
    loop = cal.Loop(i_cp=i_cp, kvco=kvco, n=n, r=r, c1=c1, c2=1e-18, delay=0.0)
    k = i_cp * kvco / n
    omega_n = math.sqrt(k / c1)
    zeta = r * math.sqrt(k * c1) / 2
    bandwidth = omega_n * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    # |L| = 1 gives w^4 C1^2 = k^2 (1 + w^2 R^2 C1^2)
    a = (k * r * c1) ** 2
    omega_c = math.sqrt((a + math.sqrt(a * a + 4 * k * k * c1 * c1)) / (2 * c1 * c1))
    margin = math.degrees(math.atan(omega_c * r * c1))
    return loop, bandwidth / 1e6, omega_c / (2 * math.pi) / 1e6, margin


@pytest.mark.parametrize("r", [0.7e3, 1.5e3, 3e3])
def test_second_order_loop_figures(r):
    loop, bandwidth, crossover, margin = second_order(r=r)
    found = cal.figures(loop)
    print(f"R {r:.0f}: {found} against {bandwidth:.3f} MHz, {crossover:.3f} MHz, {margin:.2f} deg", flush=True)
    assert found["bw_mhz"] == pytest.approx(bandwidth, rel=0.01)
    assert found["crossover_mhz"] == pytest.approx(crossover, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_delay_and_c2_take_phase():
    loop, _, crossover, margin = second_order()
    delayed = cal.figures(cal.Loop(**{**loop.__dict__, "delay": 2e-9}))
    lost = 360 * crossover * 1e6 * 2e-9
    assert delayed["pm_deg"] == pytest.approx(margin - lost, abs=0.3)
    with_c2 = cal.figures(cal.Loop(**{**loop.__dict__, "c2": 6e-12}))
    assert with_c2["pm_deg"] < margin - 3


def test_gain_moves_bandwidth_up():
    loop, *_ = second_order()
    low = cal.figures(loop)
    high = cal.figures(cal.Loop(**{**loop.__dict__, "i_cp": 2 * loop.i_cp}))
    assert high["crossover_mhz"] > 1.5 * low["crossover_mhz"]
    assert high["bw_mhz"] > 1.5 * low["bw_mhz"]


def test_clip_gain_known_answers():
    # the detector gain at c = 0.5 is 0.479, and nothing is clipped at c = 2
    assert cal.clip_gain(0.5) == pytest.approx(0.479, abs=0.004)
    assert cal.clip_gain(2.0) == 1.0
    assert cal.clip_gain(1.0) < cal.clip_gain(1.5)


def write_table(path, rows):
    path.write_text("band,vctrl_v,f_ghz,power_mw\n" + "".join(f"{b},{v},{f},1.0\n" for b, v, f in rows))


def linear_table(path):
    """Bands with one straight tuning curve, K/f of 1 per volt at 0.35 V, each band 5 % slower."""
    rows = []
    for band in range(16):
        scale = 1.05 ** -band
        points = 7 if band == 4 else 3
        for v in np.linspace(0.15, 0.55, points):
            rows.append((band, round(v, 4), 6.0 * scale * (1 + (v - 0.35))))
    write_table(path, rows)


def test_design_case_on_a_straight_table(tmp_path):
    path = tmp_path / "table.csv"
    linear_table(path)
    tuning = cal.Tuning(cal.read_table(path))
    # f = 6 GHz x 1.05^-band x (1 + (v - 0.35)), so K/f at v = 0.35 is 1 per volt
    assert tuning.frequency(0, 0.35) == pytest.approx(6.0e9, rel=1e-3)
    assert tuning.gain(0, 0.35) == pytest.approx(6.0e9, rel=1e-3)
    assert tuning.frequency(3, 0.45) == pytest.approx(6.0e9 / 1.05 ** 3 * 1.1, rel=1e-3)
    assert cal.search_band(tuning, 0.35, 6.0e9 / 1.05 ** 5 * 1.01) == 5
    corner = cal.Corner("test", {}, 25e-6, 0.35, 0.08, 1.0, 1.0, 1.5)
    case = cal.design_case(corner, tuning, 24, 0, 1.5e3, 100e-12, 6e-12)
    # band 0 runs at 6 GHz at the preset; the counts 256 and 276 give code 6
    assert case["band"] == 0 and case["code"] == 6
    assert case["measured"] == pytest.approx(1.0, rel=1e-3)
    assert case["i_ua"] == pytest.approx(25 * 12 / 11, rel=1e-6)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    write_table(path, [(0, 0.15, 6.0), (0, 0.55, "x")])
    with pytest.raises(cal.CalibrationError):
        cal.read_table(path)
    write_table(path, [(0, 0.15, 6.0), (0, 0.55, 7.0)])
    with pytest.raises(cal.CalibrationError):
        cal.read_table(path)
    with pytest.raises(cal.CalibrationError):
        cal.read_table(tmp_path / "missing.csv")
