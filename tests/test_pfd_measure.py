import numpy as np
import pytest

from niara import pfd_measure as pm

VDD = 0.7
MID = VDD / 2
PS = 1e-12
PERIOD = 4000 * PS
EDGE = 10 * PS
STEP = 0.5 * PS


def wave(pulses, stop, start_high=False):
    """Trapezoid pulses given as (start, width) in seconds, widths measured at the mid level."""
    knots_t, knots_v = [0.0], [VDD if start_high else 0.0]
    for start, width in pulses:
        end = start + width
        knots_t += [start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    knots_t.append(stop)
    knots_v.append(knots_v[-1])
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, knots_t, knots_v)


def level_wave(changes, stop, first=0):
    """A flag that starts at first and toggles at each time in changes."""
    knots_t, knots_v, level = [0.0], [VDD * first], first
    for at in changes:
        knots_t += [at - EDGE / 2, at + EDGE / 2]
        knots_v += [VDD * level, VDD * (1 - level)]
        level = 1 - level
    knots_t.append(stop)
    knots_v.append(knots_v[-1])
    time = np.arange(0.0, stop, STEP)
    return np.interp(time, knots_t, knots_v)


def detector(phases, t_rst=35 * PS, window=250 * PS, lock=30 * PS):
    """Ideal detector waveforms for one reference cycle per phase (positive: reference leads)."""
    start = 1000 * PS
    stop = start + (len(phases) + 1) * PERIOD
    refs = [(start + k * PERIOD, PERIOD / 2) for k in range(len(phases) + 1)]
    fbs = [(start + k * PERIOD + phase, PERIOD / 2) for k, phase in enumerate(phases)]
    up, dn, up_trk, dn_trk, clip_at, near_at = [], [], [], [], [], []
    clip_level = near_level = 0
    for k, phase in enumerate(phases):
        edge = start + k * PERIOD
        first = edge + min(phase, 0)
        end = edge + max(phase, 0) + t_rst
        lead = (first, end - first)
        late = (first + abs(phase), t_rst)
        (up if phase >= 0 else dn).append(lead)
        (dn if phase >= 0 else up).append(late)
        close = first + window
        for store, (begin, width) in ((up_trk, up[-1]), (dn_trk, dn[-1])):
            cut = min(begin + width, close) - begin
            if cut > 0:
                store.append((begin, cut))
        clip = int(end - first > window)
        near = int(abs(phase) <= lock)
        if clip != clip_level:
            clip_at.append(end)
            clip_level = clip
        if near != near_level:
            near_at.append(end)
            near_level = near
    time, ref = wave(refs, stop)
    waves = {"time": time, "ref": ref, "fb": wave(fbs, stop)[1]}
    for name, found in (("up", up), ("dn", dn), ("up_trk", up_trk), ("dn_trk", dn_trk)):
        waves[name] = wave(found, stop)[1]
    waves["clip"] = level_wave(clip_at, stop)
    waves["near"] = level_wave(near_at, stop)
    return waves


def step(phase, up, dn, up_trk=None, dn_trk=None, clip=0, near=0):
    return pm.Step(phase * PS, up * PS, dn * PS,
                   (up if up_trk is None else up_trk) * PS, (dn if dn_trk is None else dn_trk) * PS, clip, near)


def test_edges_by_direction():
    time, volt = wave([(100 * PS, 40 * PS), (300 * PS, 60 * PS)], 500 * PS)
    assert np.allclose(pm.edges(time, volt, MID, 1), [100 * PS, 300 * PS], atol=0.01 * PS)
    assert np.allclose(pm.edges(time, volt, MID, -1), [140 * PS, 360 * PS], atol=0.01 * PS)
    with pytest.raises(ValueError):
        pm.edges(time, volt, MID, 0)


def test_pulses_and_period():
    time, volt = wave([(100 * PS, 40 * PS), (300 * PS, 60 * PS), (500 * PS, 50 * PS)], 700 * PS)
    widths = [end - start for start, end in pm.pulses(time, volt, MID)]
    assert np.allclose(widths, [40 * PS, 60 * PS, 50 * PS], atol=0.01 * PS)
    assert pm.period(time, volt, MID) == pytest.approx(200 * PS, rel=1e-4)


def test_step_table_known_answer():
    phases = [0, 20 * PS, -50 * PS, 300 * PS, -300 * PS]
    steps = pm.step_table(detector(phases), MID, PERIOD)
    assert len(steps) == len(phases)
    for s, phase in zip(steps, phases):
        assert s.phase == pytest.approx(phase, abs=0.05 * PS)
    s = steps[1]
    assert s.up == pytest.approx(55 * PS, abs=0.05 * PS)
    assert s.dn == pytest.approx(35 * PS, abs=0.05 * PS)
    assert (s.clip, s.near) == (0, 1)
    s = steps[2]
    assert s.dn == pytest.approx(85 * PS, abs=0.05 * PS)
    assert (s.clip, s.near) == (0, 0)
    s = steps[3]
    assert s.up == pytest.approx(335 * PS, abs=0.05 * PS)
    assert s.up_trk == pytest.approx(250 * PS, abs=0.05 * PS)
    assert s.dn_trk == 0.0
    assert s.clip == 1
    assert steps[4].dn_trk == pytest.approx(250 * PS, abs=0.05 * PS)


def test_reference_lead_is_positive():
    steps = pm.step_table(detector([40 * PS]), MID, PERIOD)
    assert steps[0].phase > 0
    assert steps[0].up > steps[0].dn


def test_detector_figures_known_answer():
    phases = [p * PS for p in (0, 10, -10, 20, -20, 30, -30, 40, -40, 100, -100, 300, -300)]
    steps = pm.step_table(detector(phases), MID, PERIOD)
    assert pm.reset_delay(steps) == pytest.approx(35 * PS, abs=0.1 * PS)
    window = pm.window_width(steps, 280 * PS)
    assert window.up == pytest.approx(250 * PS, abs=0.1 * PS)
    assert window.dn == pytest.approx(250 * PS, abs=0.1 * PS)
    assert pm.lock_window(steps) == pytest.approx((30 * PS, 30 * PS), abs=0.1 * PS)
    assert pm.clip_errors(steps, window, 2 * PS) == 0
    assert pm.near_errors(steps) == 0
    assert pm.gain_errors(steps, 5 * PS) == 0
    assert pm.gain_slope(steps, 200 * PS) == pytest.approx(1.0, abs=0.01)


def test_reset_delay_takes_wider_side_either_order():
    assert pm.reset_delay([step(0, 30, 40), step(50, 80, 30)]) == pytest.approx(40 * PS)
    assert pm.reset_delay([step(0, 40, 30), step(50, 80, 30)]) == pytest.approx(40 * PS)


def test_lock_window_sides_either_order():
    steps = [step(0, 35, 35, near=1), step(20, 55, 35, near=1), step(-20, 35, 55, near=1),
             step(30, 65, 35, near=1), step(-30, 35, 65, near=0), step(40, 75, 35), step(-40, 35, 75)]
    assert pm.lock_window(steps) == pytest.approx((30 * PS, 20 * PS))
    mirrored = [step(-s.phase / PS, s.dn / PS, s.up / PS, near=s.near) for s in steps]
    assert pm.lock_window(mirrored) == pytest.approx((20 * PS, 30 * PS))
    assert min(pm.lock_window(steps)) == min(pm.lock_window(mirrored)) == pytest.approx(20 * PS)


def test_window_sides_either_order():
    steps = [step(400, 435, 35, 240, 0), step(-400, 35, 435, 0, 260)]
    assert pm.window_width(steps, 300 * PS) == pytest.approx((240 * PS, 260 * PS))
    swapped = [step(400, 435, 35, 260, 0), step(-400, 35, 435, 0, 240)]
    assert pm.window_width(swapped, 300 * PS) == pytest.approx((260 * PS, 240 * PS))


def test_wrong_flags_are_counted():
    window = pm.Sides(250 * PS, 250 * PS)
    steps = [step(0, 35, 35, near=1), step(100, 135, 35, clip=1), step(300, 335, 35, clip=0),
             step(30, 65, 35, near=0), step(40, 75, 35, near=1)]
    assert pm.clip_errors(steps, window, 2 * PS) == 2
    assert pm.near_errors(steps) == 1
    assert pm.clip_errors([step(215, 251, 35, clip=0)], window, 2 * PS) == 0
    assert pm.clip_errors([step(216, 253, 35, clip=0)], window, 2 * PS) == 1
    assert pm.clip_errors([step(216, 253, 35, clip=0)], window, 2 * PS, pm.Sides(3 * PS, 0.0)) == 0


def test_clip_uses_the_window_of_its_side_either_order():
    late = [step(250, 285, 35, clip=0), step(-250, 35, 285, clip=0)]
    assert pm.clip_errors(late, pm.Sides(290 * PS, 270 * PS), 2 * PS) == 1
    assert pm.clip_errors(late, pm.Sides(270 * PS, 290 * PS), 2 * PS) == 1
    assert pm.clip_errors(late, pm.Sides(290 * PS, 290 * PS), 2 * PS) == 0


def test_clip_point_is_window_less_reset_delay():
    steps = pm.step_table(detector([0, 400 * PS, -400 * PS], t_rst=40 * PS, window=290 * PS), MID, PERIOD)
    window = pm.window_width(steps, 300 * PS)
    t_rst = pm.reset_delay(steps)
    assert t_rst == pytest.approx(40 * PS, abs=0.1 * PS)
    assert pm.clip_point(window, t_rst) == pytest.approx(250 * PS, abs=0.2 * PS)
    assert pm.clip_point(pm.Sides(240 * PS, 260 * PS), 50 * PS) == pytest.approx(200 * PS)
    assert pm.clip_point(pm.Sides(260 * PS, 240 * PS), 50 * PS) == pytest.approx(200 * PS)
    with pytest.raises(ValueError):
        pm.clip_point(pm.Sides(30 * PS, 30 * PS), 35 * PS)
    with pytest.raises(ValueError):
        pm.clip_point(window, -t_rst)


def test_gate_delay_per_side_either_order():
    steps = [step(0, 35, 35, 32, 32), step(100, 135, 35, 132.5, 31), step(-100, 35, 135, 31, 131),
             step(400, 435, 35, 250, 0), step(-400, 35, 435, 0, 250)]
    assert pm.gate_delay(steps, 200 * PS) == pytest.approx((2.5 * PS, 4 * PS))
    mirrored = [step(-s.phase / PS, s.dn / PS, s.up / PS, s.dn_trk / PS, s.up_trk / PS) for s in steps]
    assert pm.gate_delay(mirrored, 200 * PS) == pytest.approx((4 * PS, 2.5 * PS))
    with pytest.raises(ValueError):
        pm.gate_delay(steps[3:], 200 * PS)


def test_swapped_or_halved_gain_is_caught():
    good = [step(p, 35 + max(p, 0), 35 + max(-p, 0)) for p in (-100, -20, 0, 20, 100)]
    assert pm.gain_errors(good, 5 * PS) == 0
    swapped = [step(s.phase / PS, s.dn / PS, s.up / PS) for s in good]
    assert pm.gain_errors(swapped, 5 * PS) > 0
    halved = [step(s.phase / PS, 35 + max(s.phase / PS, 0) / 2, 35 + max(-s.phase / PS, 0) / 2) for s in good]
    assert pm.gain_slope(halved, 200 * PS) == pytest.approx(0.5, abs=0.01)
    assert pm.gain_slope(good, 200 * PS) == pytest.approx(1.0, abs=0.01)


def test_missing_or_garbled_input_raises():
    waves = detector([0, 20 * PS])
    broken = dict(waves)
    del broken["near"]
    with pytest.raises(ValueError, match="near"):
        pm.step_table(broken, MID, PERIOD)
    broken = dict(waves, up=waves["up"].copy())
    broken["up"][100] = np.nan
    with pytest.raises(ValueError):
        pm.step_table(broken, MID, PERIOD)
    with pytest.raises(ValueError):
        pm.step_table(dict(waves, up=waves["up"][:-5]), MID, PERIOD)
    with pytest.raises(ValueError):
        pm.step_table(dict(waves, fb=np.zeros_like(waves["fb"])), MID, PERIOD)
    with pytest.raises(ValueError):
        pm.reset_delay([step(20, 55, 35)])
    with pytest.raises(ValueError):
        pm.window_width([step(100, 135, 35)], 300 * PS)
    with pytest.raises(ValueError):
        pm.period(np.arange(10.0), np.zeros(10), MID)
    with pytest.raises(ValueError):
        pm.gain_slope([step(0, 35, 35)], 200 * PS)


def test_pulse_cut_off_by_the_end_of_the_run_raises():
    print("run stopped inside the last up pulse")
    waves = detector([0, 400 * PS])
    assert len(pm.step_table(waves, MID, PERIOD)) == 2
    last_edge = 1000 * PS + PERIOD
    cut = waves["time"] < last_edge + 300 * PS
    with pytest.raises(ValueError, match="up is still high"):
        pm.step_table({name: value[cut] for name, value in waves.items()}, MID, PERIOD)
