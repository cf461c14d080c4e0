"""Jitter estimate"""

import numpy as np
import pytest

from niara import model, noise

F_OUT = noise.F_OUT


def test_white_current_through_a_known_isf_gives_the_phase_random_walk():
    print("white current into a cosine ISF, Monte Carlo of the excess phase")
    period, steps, cycles, runs = 200e-12, 32, 200, 2000
    dt = period / steps
    density = 4e-23
    theta = (np.arange(steps * cycles) % steps) / steps
    isf = 3e12 * np.cos(2 * np.pi * theta) + 1e12
    generator = np.random.default_rng(7)
    current = generator.normal(0.0, np.sqrt(density / (2 * dt)), (runs, theta.size))
    phase = (current * isf).sum(axis=1) * dt
    span = theta.size * dt

    # L(f) = a / f^2 makes the phase a random walk of variance 4 pi^2 a over each second
    white = noise.ring_coefficients({"x": isf[:steps], "vss": np.zeros(steps)},
                                    [("N1", "m", 1, "21n", "x", "g", "vss", "vss")],
                                    np.full((1, steps), density), np.zeros((1, steps)))["N1"][0] / noise.STAGES
    a = noise.phase_noise(1.0, white, 0.0)
    assert np.var(phase) == pytest.approx(4 * np.pi ** 2 * a * span, rel=0.1)


def test_textbook_phase_noise_of_white_and_flicker_noise():
    print("L(f) of white and flicker current noise through Gamma_rms and Gamma_dc")
    q_max, gamma_rms, gamma_dc, white, flicker = 50e-15, 0.5, 0.2, 1e-23, 1e-17
    steps = 64
    theta = np.arange(steps) / steps
    # a cosine of amplitude sqrt(2) (gamma_rms^2 - gamma_dc^2)^0.5 on top of gamma_dc
    isf = (gamma_dc + np.sqrt(2 * (gamma_rms ** 2 - gamma_dc ** 2)) * np.cos(2 * np.pi * theta)) / q_max
    table = noise.ring_coefficients({"x": isf, "vss": np.zeros(steps)}, [("N1", "m", 1, "21n", "x", "g", "vss", "vss")],
                                    np.full((1, steps), white), np.full((1, steps), flicker))
    w, f = (value / noise.STAGES for value in table["N1"])
    offset = 1e6
    omega = 2 * np.pi * offset
    # L = Gamma_rms^2 S_i / (2 q_max^2 domega^2) and its flicker term with Gamma_dc^2
    expected = gamma_rms ** 2 * white / (2 * q_max ** 2 * omega ** 2) \
        + gamma_dc ** 2 * flicker / offset / (2 * q_max ** 2 * omega ** 2)
    assert noise.phase_noise(offset, w, f) == pytest.approx(expected, rel=1e-6)
    assert noise.phase_noise(2 * offset, w, 0) == pytest.approx(noise.phase_noise(offset, w, 0) / 4, rel=1e-9)


def test_drain_noise_leaves_the_drain_and_enters_the_source():
    print("device between two kicked nodes")
    steps = 8
    isf = {"a": np.full(steps, 2.0), "b": np.full(steps, 5.0), "vss": np.zeros(steps)}
    device = [("N1", "m", 1, "21n", "a", "g", "b", "vss")]
    white, flicker = noise.ring_coefficients(isf, device, np.ones((1, steps)), np.ones((1, steps)))["N1"]
    assert white == pytest.approx(noise.STAGES * 9.0)
    assert flicker == pytest.approx(noise.STAGES * 9.0)


def edge_trains(shifts, kicks, period=200e-12, start=0.3e-9, settle=3e-14):
    """An unkicked train that settles slowly, and the same train with a step at each kick."""
    stop = kicks[-1] + 4 * period
    count = int((stop - start) / (period / 2))
    half = start + np.arange(count) * period / 2
    still = half + settle * np.exp(-(half - start) / 3e-9) * (half - start) / period
    moved = still.copy()
    for shift, kick in zip(shifts, kicks):
        # a recovery wobble in the first period after the kick
        wobble = np.where((still > kick) & (still < kick + period), 0.3 * shift, 0.0)
        moved = moved + shift * (still > kick) + wobble
    return (still[0::2], still[1::2] + 3e-12), (moved[0::2], moved[1::2] + 3e-12)


def test_kick_shifts_recover_known_steps_and_phases():
    print("synthetic edge trains with 20 known steps on a slowly settling ring")
    period = 200e-12
    kicks = noise.kick_times(period, 20, start=1.0e-9)
    shifts = 1e-13 * np.sin(2 * np.pi * np.arange(20) / 20 + 0.4) - 2e-14
    still, moved = edge_trains(shifts, kicks, period)
    found, spread = noise.kick_shifts(still, moved, kicks, period)
    assert found == pytest.approx(shifts, abs=1e-17)
    assert spread < 1e-16
    phases = noise.kick_phases(kicks, still[0])
    expected = (kicks - 0.3e-9) / period
    assert np.abs(np.angle(np.exp(2j * np.pi * (phases - expected)))) == pytest.approx(np.zeros(20), abs=1e-2)


def test_kick_shifts_refuse_a_glitch_or_mismatched_runs():
    print("kicked run with a glitch, a stray edge and a missing stretch")
    period = 200e-12
    kicks = noise.kick_times(period, 20, start=1.0e-9)
    still, moved = edge_trains(np.zeros(20), kicks, period)
    late = moved[0].copy()
    late[-2] += 0.05 * period
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(still, (late, moved[1]), kicks, period)
    far = moved[0].copy()
    far[-2] += 0.4 * period
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(still, (far, moved[1]), kicks, period)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(still, (moved[0][:-5], moved[1]), kicks, period)


def test_a_later_edge_is_a_negative_sensitivity():
    print("sign of the ISF")
    isf = noise.isf_from_shifts([1e-13, -2e-13], 200e-12, 1e-15)
    assert isf[0] < 0 < isf[1]
    assert isf[1] == pytest.approx(2 * np.pi * 2e-13 / (200e-12 * 1e-15))


def test_periodic_resample_keeps_a_sinusoid():
    print("16 uneven samples of a sinusoid onto 24 phases")
    phases = np.sort(np.mod(np.arange(16) / 16 + 0.013 * np.arange(16) % 0.05, 1.0))
    values = 1 + 2 * np.cos(2 * np.pi * phases) - np.sin(4 * np.pi * phases)
    grid = np.arange(24) / 24
    expected = 1 + 2 * np.cos(2 * np.pi * grid) - np.sin(4 * np.pi * grid)
    assert noise.periodic_resample(phases, values, 24) == pytest.approx(expected, abs=1e-9)


def test_footer_gain_sign_and_size():
    print("footer transconductance against a negative tail ISF")
    steps = 24
    isf = {"tail": np.full(steps, -7e12), "vss": np.zeros(steps)}
    devices = [("N10", "nmos_slvt", 32, "42n", "tail", "vctrl", "vss", "vss")]
    gain = noise.footer_gain(isf, devices, {"N10": np.full(steps, 1e-3)})
    assert gain == pytest.approx(noise.STAGES * 7e12 * 1e-3 / (2 * np.pi))


def test_flat_spectrum_integrates_to_its_known_jitter():
    print("-100 dBc/Hz from 10 kHz to 100 MHz")
    frequency = np.logspace(4, 8, 401)
    ssb = np.full(frequency.size, 1e-10)
    expected = np.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * np.pi * F_OUT)
    assert noise.integrated_jitter(frequency, ssb) == pytest.approx(expected, rel=1e-9)
    assert noise.integrated_jitter(frequency, 4 * ssb) == pytest.approx(2 * expected, rel=1e-9)


def test_one_over_f_squared_spectrum_integrates_to_its_known_jitter():
    print("L = 1e2 / f^2 from 10 kHz to 100 MHz")
    frequency = np.logspace(4, 8, 4001)
    ssb = 1e2 / frequency ** 2
    expected = np.sqrt(2 * 1e2 * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * F_OUT)
    assert noise.integrated_jitter(frequency, ssb) == pytest.approx(expected, rel=1e-3)


def test_integration_refuses_a_short_or_bad_spectrum():
    print("spectrum short of 100 MHz, negative and mismatched")
    frequency = np.logspace(4, 7, 100)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency, np.ones(100))
    frequency = np.logspace(4, 8, 100)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency, -np.ones(100))
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency, np.ones(99))


def test_clipped_modulator_floor_matches_the_known_answer():
    print("i.i.d. MASH 1-1-1 error clipped at 0.836 periods")
    error = model.iid_mash_error(1 << 20, seed=3)
    low = noise.clipped_spectrum(error, 0.836, np.array([2e4, 2e5]))
    assert 10 * np.log10(np.mean(low) / 0.0101) == pytest.approx(0.0, abs=1.0)
    unclipped = noise.clipped_spectrum(error, 3.0, np.array([2e5]))
    assert unclipped[0] < 1e-5
    # the shaped part away from zero is the error's own spectrum, (2 sin(pi f/f_ref))^4 / 12
    high = noise.clipped_spectrum(error, 3.0, np.array([50e6]))
    assert high[0] == pytest.approx((2 * np.sin(np.pi * 0.2)) ** 4 / 12, rel=0.1)


def test_modulator_error_of_the_logic_is_centred_and_bounded():
    print("dithered MASH 1-1-1 at 20 + 1/64")
    error = noise.modulator_error(model, count=1 << 16)
    assert abs(np.mean(error)) < 1e-6
    assert np.std(error) == pytest.approx(0.71, abs=0.05)
    assert np.max(np.abs(error)) < 2.2


def test_gated_pump_passes_duty_of_white_and_duty_squared_of_flicker():
    print("pump noise gated at 5 %")
    points = np.logspace(3, 9, 25)
    white, flicker = 1e-22, 1e-17
    pumping = (points, white + flicker / points)
    idle = (points, np.zeros_like(points))
    frequency = np.array([1e4, 1e8])
    mean = noise.gated_pump(frequency, pumping, idle, 0.05)
    assert mean[1] == pytest.approx(0.05 * white, rel=0.02)
    floor = float(np.min(pumping[1][(points >= 1e6) & (points <= 1e8)]))
    assert mean[0] == pytest.approx(0.05 * floor + 0.05 ** 2 * (white + flicker / 1e4 - floor), rel=1e-6)


def test_flicker_fit_recovers_white_and_flicker():
    print("white plus 1/f density")
    frequency = np.logspace(3, 10, 8)
    white, flicker = flicker_pair = (3e-23, 5e-18)
    found = noise.flicker_fit(frequency, white + flicker / frequency)
    assert found == pytest.approx(flicker_pair, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.flicker_fit(frequency, white + 1e4 * flicker / frequency ** 2)


def test_noise_table_reads_a_wrdata_file(tmp_path):
    print("two device densities over three frequencies")
    path = tmp_path / "noise.txt"
    rows = [(1e3, 2e-11, 1e3, 3e-12), (1e6, 1e-12, 1e6, 2e-12), (1e9, 1e-12, 1e9, 2e-12)]
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    frequency, density = noise.read_noise_table(path, ["a", "b"])
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    assert density[0] == pytest.approx([4e-22, 1e-24, 1e-24])
    assert density[1] == pytest.approx([9e-24, 4e-24, 4e-24])


@pytest.mark.parametrize("text", [
    "1e3 2e-11 1e3\n1e6 1e-12 1e6\n1e9 1e-12 1e9\n",
    "1e3 2e-11 1e3 3e-12\n1e6 nan 1e6 2e-12\n1e9 1e-12 1e9 2e-12\n",
    "1e3 2e-11 1e3 3e-12\n1e6 -1e-12 1e6 2e-12\n1e9 1e-12 1e9 2e-12\n",
    "1e3 2e-11 1e3 3e-12\n1e6 1e-12 1e5 2e-12\n1e9 1e-12 1e9 2e-12\n",
    "1e6 2e-11 1e6 3e-12\n1e3 1e-12 1e3 2e-12\n1e9 1e-12 1e9 2e-12\n",
    "Error: no such vector onoise_nn1p0\n",
    "",
])
def test_garbled_noise_output_fails(tmp_path, text):
    print("garbled .noise table")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_noise_table(path, ["a", "b"])


def test_missing_noise_output_fails(tmp_path):
    print("no .noise table")
    with pytest.raises(noise.NoiseError):
        noise.read_noise_table(tmp_path / "absent.txt", ["a"])
    with pytest.raises(noise.NoiseError):
        noise.read_currents(tmp_path / "absent.txt", 2)


def test_operating_currents_need_one_full_row(tmp_path):
    print("operating-point currents")
    path = tmp_path / "op.txt"
    path.write_text(" 0 -1.5e-4 0 -2.5e-4\n")
    assert noise.read_currents(path, 2) == pytest.approx([-1.5e-4, -2.5e-4])
    with pytest.raises(noise.NoiseError):
        noise.read_currents(path, 3)


RING_STAGE = """.subckt ring_stage in_p in_n out_p out_n vctrl vbn vdd vss
N1 out_n in_p vdd vdd pmos_rvt nfin=96 l=42n
N9 tail vbn vss vss nmos_slvt nfin=36 l=42n
C1 in_p vss {cwire} m=1
.ends ring_stage
"""


def test_stage_devices_read_from_the_netlist():
    print("ring_stage devices")
    devices = noise.stage_devices(RING_STAGE)
    assert devices == [("N1", "pmos_rvt", 96, "42n", "out_n", "in_p", "vdd", "vdd"),
                       ("N9", "nmos_slvt", 36, "42n", "tail", "vbn", "vss", "vss")]
    probe = noise.probe_stage(RING_STAGE)
    assert probe.startswith(".subckt ring_stage_probe in_p in_n out_p out_n vctrl vbn vdd vss tail\n")
    assert "N9 tail vbn vss vss" in probe


def test_stage_devices_refuse_an_unknown_node_or_a_missing_stage():
    print("ring_stage with a stray node, and no ring_stage")
    with pytest.raises(noise.NoiseError):
        noise.stage_devices(RING_STAGE.replace("N9 tail", "N9 stray"))
    with pytest.raises(noise.NoiseError):
        noise.stage_devices(RING_STAGE.replace("ring_stage", "other_stage"))
    with pytest.raises(noise.NoiseError):
        noise.stage_devices(RING_STAGE.replace("nfin=96 ", ""))


def test_reference_floor_reaches_the_output_times_the_ratio_squared():
    print("reference and pump through a flat closed loop")
    frequency = np.array([1e5, 1e6])
    fit = model.LoopFit(corner="tt", vdd=0.7, f_ref=250e6, bands={6: ([0.15, 0.55], [4.5e9, 5.5e9])},
                        pump_vctrl=[0.15, 0.55], pump_up=[25e-6, 25e-6], pump_dn=[25e-6, 25e-6], leakage=1e-9,
                        r=1.5e3, c1=100e-12, c2=6e-12, t_rst=35e-12, delta_t=335e-12, w_lock=30e-12,
                        divider_delay=1e-10, vpreset=0.35)
    loop = {"closed": np.ones(2, dtype=complex), "kvco": 6e9, "current": 25e-6, "gain": 1.0}
    parts = {"ring": (0.0, 0.0), "footer_gain": 0.0, "vbn": np.zeros(2), "pump": np.full(2, 1e-22),
             "modulator": np.zeros(2)}
    sources = noise.shaped_sources(frequency, loop, parts, fit, 300.0)
    assert sources["reference"] == pytest.approx(1e-15 * noise.RATIO ** 2)
    # a pump noise current i is a timing error i T_ref / I at the input
    expected = (2 * np.pi * F_OUT) ** 2 / 2 * 1e-22 * (4e-9 / 25e-6) ** 2
    assert sources["pump"] == pytest.approx(np.full(2, expected))
    assert np.all(sources["ring"] == 0) and np.all(sources["filter resistor"] == 0)


def test_header_temperature(tmp_path):
    print(".temp of a corner header")
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=0.665\n")
    assert noise.header_temperature(header) == pytest.approx(398.15)
    header.write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(noise.NoiseError):
        noise.header_temperature(header)


def test_probe_ring_brings_out_the_first_stage():
    print("vco subcircuit with stage 1 as the probe")
    vco = """.subckt vco vctrl b0 b1 b2 b3 vbn out_p out_n vdd vss
Xs1 out_n out_p s1_p s1_n vctrl vbn vdd vss ring_stage
Xs2 s1_p s1_n s2_p s2_n vctrl vbn vdd vss ring_stage
.ends vco
"""
    probe = noise.probe_ring(vco)
    assert probe.startswith(".subckt vco_probe vctrl b0 b1 b2 b3 vbn out_p out_n vdd vss s1_p s1_n tail1\n")
    assert "Xs1 out_n out_p s1_p s1_n vctrl vbn vdd vss tail1 ring_stage_probe" in probe
    assert "Xs2 s1_p s1_n s2_p s2_n vctrl vbn vdd vss ring_stage" in probe
    with pytest.raises(noise.NoiseError):
        noise.probe_ring(vco.replace("Xs1", "Xa1"))


def test_instance_connects_ports_by_name_and_refuses_a_new_port():
    print("instance lines of a cell")
    cell = ".subckt pump up dn en out vdd vss\nN1 out up vdd vdd pmos_lvt nfin=2 l=21n\n.ends\n"
    nets = {"up": "a", "dn": "b", "en": "c", "out": "d", "vdd": "vdd", "vss": "0", "spare": "x"}
    assert noise.instance(cell, "pump", "xp", nets) == "xp a b c d vdd 0 pump"
    del nets["en"]
    with pytest.raises(noise.NoiseError):
        noise.instance(cell, "pump", "xp", nets)


def test_tables_round_trip_through_the_plot_reader(tmp_path):
    print("noise tables written and read back")
    import importlib.util
    from pathlib import Path

    spec = importlib.util.spec_from_file_location("plot_noise", Path(__file__).parents[1] / "tools" / "plot_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    frequency = np.logspace(4, 8, 5)
    sources = {"ring": np.full(5, 1e-10), "pump": np.full(5, 1e-12)}
    jitters = {"ring": 4.5, "pump": 0.45, "total": 4.52}
    spectrum, summary = noise.write_tables(tmp_path, frequency, sources, jitters, "tt")
    points, levels = plot.read_spectrum(spectrum)
    assert points == pytest.approx(frequency, rel=1e-6)
    assert levels["ring"] == pytest.approx(np.full(5, -100.0), abs=1e-3)
    assert levels["total"] == pytest.approx(np.full(5, 10 * np.log10(1.01e-10)), abs=1e-3)
    assert plot.read_jitter(summary) == pytest.approx(jitters)
    spectrum.write_text("frequency_hz,ring,total\n1e4,-100\n")
    with pytest.raises(SystemExit):
        plot.read_spectrum(spectrum)


def test_period_jitter_of_a_known_isf():
    print("period jitter of white current through a flat ISF")
    period, density = 200e-12, 1e-21
    isf = np.full(16, 1e13)
    expected = period / (2 * np.pi) * np.sqrt(1e26 * density / 2 * period)
    assert noise.period_jitter(isf, period, density) == pytest.approx(expected)
    assert noise.period_jitter(2 * isf, period, density) == pytest.approx(2 * expected)


BIAS_CELLS = """.subckt bias pd high vbn vbp vpreset vdd vss
.ends
.subckt ring_bias vbp vbn_ring vdd vss
.ends
"""
RING_FILTER = """.subckt ring_filter vbn_in preset vbn_ring vdd vss
.ends
"""
PUMP_DAC = """.subckt pump_dac code0 code1 code2 code3 vbp vbn_cp vdd vss
.ends
"""


def test_pump_deck_places_the_footer_filter_open_between_ring_bias_and_the_ring():
    print("pump deck with the footer bias filter")
    lines, vbn = noise.pump_bias(BIAS_CELLS + RING_FILTER + PUMP_DAC, 5)
    assert "xring_bias vbp vbn_rb vdd 0 ring_bias" in lines
    assert "xring_filter vbn_rb low vbn_ring vdd 0 ring_filter" in lines
    assert "xdac high low high low vbp vbn_cp vdd 0 pump_dac" in lines
    assert vbn == "vbn_cp"


def test_pump_deck_without_the_filter_keeps_ring_bias_on_the_ring():
    print("pump deck without the footer bias filter")
    lines, vbn = noise.pump_bias(BIAS_CELLS, None)
    assert "xring_bias vbp vbn_ring vdd 0 ring_bias" in lines
    assert not any("ring_filter" in line for line in lines)
    assert vbn == "vbn"


def test_pump_deck_refuses_a_filter_with_an_unknown_port():
    print("pump deck with a filter port it can't connect")
    with pytest.raises(noise.NoiseError):
        noise.pump_bias(BIAS_CELLS + RING_FILTER.replace("preset", "hold"), None)
