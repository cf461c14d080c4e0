#!/usr/bin/env python3
# Mismatch bench

import importlib.util
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from niara import mismatch, model, model_fit  # noqa: E402
from niara import pfd_measure  # noqa: E402
from niara import pump_measure  # noqa: E402
from niara import spice  # noqa: E402
from niara.calibration import REFERENCE_CODE  # noqa: E402
from niara.oscillator import lock_point  # noqa: E402
from niara.spice import SimulationError, read_wrdata, run  # noqa: E402


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    found = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(found)
    return found


pump = bench("pump")
pfd = bench("pfd")

SEEDS = range(1, 21)
PS = 1e-12
TARGET = 6.0e9
F_REF = 250e6
N = 24
# pump currents at the lock vctrl and either side of it, for the model's pump table
PUMP_SPAN = 0.025
LOCK_SHAPE = "both"
# detector steps: aligned edges and the lock window on each side, then one clipped step a side
NEAR_STEPS = (20, -20, 30, -30, 40, -40)
WARMUP_STEP = 40
LONG_STEP = 400
# The near steps run on 0.5 ns cycles and the clipped steps on the detector bench's cycle, all in one deck.
NEAR_CYCLE = 0.5e-9
MODEL_CYCLES = 1200
MODEL_TAIL = 100
SETTLED = 20
DRIFT = 0.05e-12
SPUR_HARMONICS = 8
WORKERS = int(os.environ.get("NIARA_MISMATCH_WORKERS", str(min(3, len(os.sched_getaffinity(0))))))
WORST = {"pump_mismatch_pct": "magnitude", "lock_charge_fc": "magnitude", "offset_ps": "magnitude",
         "spur_dbc": "highest", "clip_ratio": "both", "w_lock_ps": "both", "t_rst_ps": "both"}


class Clock:
    def __init__(self):
        self.last = self.now()

    @staticmethod
    def now():
        times = os.times()
        return time.monotonic(), times.user + times.system + times.children_user + times.children_system

    def lap(self, part):
        now = self.now()
        print(f"mismatch: {part} took {now[0] - self.last[0]:.0f} s wall, {now[1] - self.last[1]:.0f} s CPU",
              flush=True)
        self.last = now


def varied(text, folder, seed, sigvt):
    return mismatch.vary(mismatch.inline(text, folder, keep=[pfd.HEADER]), seed, sigvt)


# tracking pump
def pump_deck(env, vctrl):
    vdd = float(env["SIGNOFF_VDD"])
    shapes = [shape for shape in pump.SHAPES if shape[0] == LOCK_SHAPE]
    pulses, stop = pump.schedule(shapes, pump.FIRST, pump.LEAD)

    # The inputs take their dc values in the sweeps and their pulses in the transient.
    up = f"dc {{upv}} {pump.pwl(pulses, 0, vdd)}"
    dn = f"dc {{dnv}} {pump.pwl(pulses, 1, vdd)}"
    lines = ["NIARA mismatch bench, tracking pump"] + pump.circuit(env, up, dn, vdd)
    lines += [".param upv=0 dnv=0", f"vgrid grid 0 {pump.time_grid(pulses)}", "rgrid grid 0 1k"]
    low, high = vctrl - PUMP_SPAN, vctrl + PUMP_SPAN
    lines += [".control", "set num_threads=1"] + pump.code_levels(REFERENCE_CODE, vdd)
    for name, upv, dnv in (("up", vdd, 0.0), ("dn", 0.0, vdd)):
        lines += [f"alterparam upv={upv:.4g}", f"alterparam dnv={dnv:.4g}", "reset",
                  f"dc vtrk {low:.5f} {high + 1e-6:.5f} {PUMP_SPAN:.5f}", f"wrdata pump_{name}.txt i(vtrk)",
                  "destroy all"]
    lines += ["alterparam upv=0", "alterparam dnv=0", f"alterparam vout={vctrl:.5f}", "reset",
              f"tran 1p {stop:.4e} 0 {pump.STEP:.4g}", "wrdata pump_lock.txt i(vtrk)", ".endc", ".end"]
    return "\n".join(lines) + "\n", pulses


def pump_figures(env, folder, vctrl, seed, sigvt):
    text, pulses = pump_deck(env, vctrl)
    run(varied(text, folder, seed, sigvt), folder, "pump", rows=False)
    sweeps = {name: pump_measure.read_sweep(folder / f"pump_{name}.txt", ["i(vtrk)"]) for name in ("up", "dn")}
    voltages = sweeps["up"]["sweep"]
    if voltages.size != 3 or not np.allclose(voltages, sweeps["dn"]["sweep"]):
        raise SimulationError(f"{folder}: the pump sweeps hold {voltages.size} points, expected 3")
    up, dn = sweeps["up"]["i(vtrk)"], sweeps["dn"]["i(vtrk)"]
    middle = 1
    lock = pump_measure.read_columns(folder / "pump_lock.txt", ["i(vtrk)"])
    _, _, _, _, _, span = pulses[0]
    charge = pump_measure.pulse_charge(lock["time"], lock["i(vtrk)"], span, pump.QUIET)
    return {
        "vctrl": voltages, "up": up, "dn": -dn,
        "mismatch_pct": pump_measure.mismatch_pct(up[middle], dn[middle]),
        "lock_charge": charge,
        "width": pulses[0][2],
    }


# detector
def pulse_train(name, node, pulses):
    knots = [(0.0, pfd.VDD)]
    for rise, width in pulses:
        knots += [(rise, pfd.VDD), (rise + pfd.EDGE, 0.0), (rise + width, 0.0), (rise + width + pfd.EDGE, pfd.VDD)]
    text = " ".join(f"{round(t * 1e14) / 1e14:.7e} {v:.4f}" for t, v in knots)
    return f"{name} {node} 0 pwl({text})"


def detector_schedule(tvco):
    far_cycle = pfd.cycle_time(tvco)
    near = [WARMUP_STEP * PS, 0.0] + [step * PS for step in NEAR_STEPS]
    cycles = [(pfd.SETTLE + index * NEAR_CYCLE, phase, NEAR_CYCLE) for index, phase in enumerate(near)]
    last = cycles[-1][0]
    split = last + NEAR_CYCLE

    # The feedback leads the first clipped step, so that no long pulse of the other sign follows it.
    cycles += [(last + far_cycle, -LONG_STEP * PS, far_cycle), (last + 2 * far_cycle, LONG_STEP * PS, far_cycle)]
    stop = cycles[-1][0] + pfd.LAST_CYCLE * far_cycle
    return cycles, split, stop


def detector_deck(cycles, stop, bias, point):
    # Take the detector bench's deck and put in its own sources and stop time.
    text = pfd.pfd_deck([0.0], [cycles[-1][2]], "detector", bias, point)
    ref = pulse_train("vref", "refs", [(rise, period / 2) for rise, _, period in cycles])
    fb = pulse_train("vfb", "fbs", [(rise + phase, period / 4) for rise, phase, period in cycles])
    lines = []
    for line in text.splitlines():
        if line.startswith("vref "):
            line = ref
        elif line.startswith("vfb "):
            line = fb
        elif line.startswith(".tran "):
            line = f".tran 1p {stop:.4e} 0 1p uic"
        lines.append(line)
    return "\n".join(lines) + "\n"


def window_of(waves, low, high):
    inside = (waves["time"] >= low) & (waves["time"] < high)
    return {name: values[inside] for name, values in waves.items()}


def detector_figures(folder, seed, sigvt, point, tvco):
    run(varied(pfd.bias_deck(), folder, seed, sigvt), folder, "bias")
    settled = read_wrdata(folder / "bias.txt", ["vbp", "vbn_ring"])
    bias = pfd.Bias(float(settled["vbp"][-1]), float(settled["vbn_ring"][-1]))

    cycles, split, stop = detector_schedule(tvco)
    run(varied(detector_deck(cycles, stop, bias, point), folder, seed, sigvt), folder, "detector")
    waves = read_wrdata(folder / "detector.txt", pfd.NETS)
    near = pfd_measure.step_table(window_of(waves, 0.0, split), pfd.VDD / 2, NEAR_CYCLE, first=1)
    far = pfd_measure.step_table(window_of(waves, split, stop + 1.0), pfd.VDD / 2, cycles[-1][2])
    if len(near) != len(NEAR_STEPS) + 1 or len(far) != 2:
        raise SimulationError(f"{folder}: {len(near)} near and {len(far)} clipped detector cycles were read, "
                              f"expected {len(NEAR_STEPS) + 1} and 2")
    steps = near + far

    t_rst = pfd_measure.reset_delay(steps)
    window = pfd_measure.window_width(steps, 2.0 * tvco)
    clip = pfd_measure.clip_point(window, t_rst)
    reach = pfd_measure.lock_window(steps)
    return {"bias": bias, "t_rst": t_rst, "window": window, "clip_ratio": clip / tvco, "w_lock": min(reach),
            "reach": reach, "steps": steps}


# loop model
def seed_fit(base, pumped, detected):
    return model.LoopFit(**dict(base, pump_vctrl=pumped["vctrl"].tolist(), pump_up=pumped["up"].tolist(),
                                pump_dn=pumped["dn"].tolist(), t_rst=detected["t_rst"],
                                delta_t=float(np.mean(detected["window"])), w_lock=detected["w_lock"],
                                lock_charge=pumped["lock_charge"]))


def model_figures(fit, band, vctrl):
    # start at the error where the leading pump's charge balances the pair's
    up, dn = fit.pump(vctrl)
    net = fit.lock_charge
    guess = -net / up if net < 0 else -net / dn
    result = model.cycles(fit, band, vctrl, MODEL_CYCLES, N, 0, dither=False, trk=True, start_error=guess)
    errors = result["errors"][-MODEL_TAIL:]
    if not np.all(np.isfinite(errors)):
        raise model.ModelError("the model's lock run left cycles without a phase error")
    offset = float(np.mean(errors))
    drift = abs(np.mean(errors[-SETTLED:]) - np.mean(errors[:SETTLED]))
    if drift > DRIFT:
        raise model.ModelError(f"the model's phase error still moves by {drift / PS:.3f} ps over its last cycles")
    level, harmonic = mismatch.reference_spur(fit, band, vctrl, offset, SPUR_HARMONICS)
    return {"offset": offset, "spur": level, "harmonic": harmonic}


def main():
    env = pump.environment()
    sigvt = float(os.environ.get("SIGNOFF_SIGVT", "nan"))
    if not sigvt > 0:
        raise SimulationError("SIGNOFF_SIGVT must give the threshold offset of a one-fin device")
    folder = Path(env["SIGNOFF_DIR"])
    clock = Clock()
    print(f"mismatch: corner {pfd.CORNER}, {pfd.VDD} V, sigvt {1e3 * sigvt:.1f} mV, seeds {SEEDS[0]} to {SEEDS[-1]}",
          flush=True)

    # nominal lock point of the loaded oscillator
    runs = {}
    band, vctrl, slope = lock_point(folder, pfd.HEADER, pfd.NETLIST, pfd.VDD, TARGET, found=runs)
    tvco = 1 / runs[(band, vctrl)]
    point = pfd.Point(band, vctrl)
    row = sorted((v, f) for (code, v), f in runs.items() if code == band)
    print(f"mismatch: lock point band {band} at {vctrl:.4f} V, T_vco {tvco / PS:.2f} ps, "
          f"K_vco {slope / 1e9:.2f} GHz/V", flush=True)
    clock.lap("lock point")
    base = dict(corner=pfd.CORNER, vdd=pfd.VDD, f_ref=F_REF,
                bands={band: ([v for v, _ in row], [f for _, f in row])}, leakage=0.0,
                divider_delay=0.0, vpreset=vctrl, window_period=tvco, pump_code=REFERENCE_CODE,
                **model_fit.filter_values(pfd.NETLIST, pfd.HEADER))

    # every seed: pump, detector and the model on both, a few seeds at a time
    def one(seed):
        here = folder / f"seed{seed:02d}"
        here.mkdir(exist_ok=True)
        pumped = pump_figures(env, here, vctrl, seed, sigvt)
        detected = detector_figures(here, seed, sigvt, point, tvco)
        modelled = model_figures(seed_fit(base, pumped, detected), band, vctrl)
        result = {
            "pump_mismatch_pct": pumped["mismatch_pct"],
            "lock_charge_fc": pumped["lock_charge"] / 1e-15,
            "offset_ps": modelled["offset"] / PS,
            "spur_dbc": modelled["spur"],
            "clip_ratio": detected["clip_ratio"],
            "w_lock_ps": detected["w_lock"] / PS,
            "t_rst_ps": detected["t_rst"] / PS,
        }
        print(f"mismatch: seed {seed}: up {1e6 * pumped['up'][1]:.3f} uA, down {1e6 * pumped['dn'][1]:.3f} uA, "
              f"mismatch {result['pump_mismatch_pct']:+.3f} %, lock charge {result['lock_charge_fc']:+.4f} fC, "
              f"t_rst {result['t_rst_ps']:.1f} ps, clip {result['clip_ratio']:.3f} T_vco, "
              f"W_lock {detected['reach'].up / PS:.1f} / {detected['reach'].dn / PS:.1f} ps, "
              f"offset {result['offset_ps']:+.3f} ps, reference spur {result['spur_dbc']:.1f} dBc "
              f"(harmonic {modelled['harmonic']})", flush=True)
        return result

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, SEEDS))
    clock.lap(f"{len(results)} seeds on {WORKERS} workers")

    for name, value in mismatch.summary(results, WORST).items():
        print(f"{name} = {value:.6g}")
    print(spice.restarts_line())
    print(spice.cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
