"""Phase noise and jitter estimate"""

import csv
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from niara import spice, waveform
from niara.oscillator import GATE_INPUT, cycle_limit

ROOT = Path(__file__).resolve().parents[1]

F_REF = 250e6
F_OUT = (20 + 1 / 64) * F_REF
RATIO = F_OUT / F_REF
BAND = (1e4, 1e8)
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# reference oscillator, taken as a floor at 250 MHz
REFERENCE_FLOOR_DBC = -150.0

# ring impulse sensitivity run
KICK_CHARGE = 1e-15
KICK_RISE = 1e-12
KICK_WIDTH = 1e-12
KICKS = 20
KICK_SPACING = 2
KICK_START = 0.8e-9
RECOVERY = 1.2
SPREAD_LIMIT = 0.01
# The kicks move edges by femtoseconds, a timing figure, so the runs take 200 points a cycle of the
# ring at the jitter point: 0.999 ps.
ISF_STEP = cycle_limit(F_OUT, 200)

# device noise fit
NOISE_FREQUENCIES = "dec 1 1e3 1e9"
PUMP_FREQUENCIES = "dec 4 1e3 1e9"
FIT_TOLERANCE = 0.05
PHASES = 48
GATE_STEP = 1e-3

# modulator run
MODULATOR_CYCLES = 1 << 18


class NoiseError(RuntimeError):
    """A noise simulation or table that cannot give an estimate."""


STAGES = 3
STAGE_NODES = ("in_p", "in_n", "out_p", "out_n", "tail", "vctrl", "vbn", "vdd", "vss")


def stage_devices(netlist_text):
    """The ring stage's FinFETs from the netlist: name, model, fins, length and drain, gate, source, bulk."""
    body = subcircuit(netlist_text, "ring_stage")[1]
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("N"):
            continue
        fins = re.search(r"(?i)\bnfin=(\d+)", line)
        length = re.search(r"(?i)\bl=(\S+)", line)
        if len(fields) < 6 or not fins or not length:
            raise NoiseError(f"cannot read the ring_stage device line: {line.strip()}")
        nodes = tuple(fields[1:5])
        strange = [node for node in nodes if node not in STAGE_NODES]
        if strange:
            raise NoiseError(f"ring_stage {fields[0]} connects to {strange}, which the noise estimate does not know")
        devices.append((fields[0], fields[5], int(fins[1]), length[1]) + nodes)
    if not devices:
        raise NoiseError("ring_stage holds no FinFET")
    return devices


def subcircuit(netlist_text, name):
    """Port line and body of one subcircuit in a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)\n(.*?)^\.ends\b[^\n]*$", netlist_text, re.S | re.M | re.I)
    if not match:
        raise NoiseError(f"the netlist holds no subcircuit {name}")
    return match.group(1).strip(), match.group(2)


def probe_stage(netlist_text):
    """A copy of ring_stage with its tail node brought out as a last port, so a kick can reach it."""
    ports, body = subcircuit(netlist_text, "ring_stage")
    return f".subckt ring_stage_probe {ports} tail\n{body}.ends ring_stage_probe\n"


def probe_ring(vco_text):
    """A copy of the vco subcircuit whose first stage is the probe, with s1_p, s1_n and its tail as ports."""
    ports, body = subcircuit(vco_text, "vco")
    lines, found = [], False
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "xs1" and fields[-1] == "ring_stage":
            line, found = " ".join(fields[:-1] + ["tail1", "ring_stage_probe"]), True
        lines.append(line)
    if not found:
        raise NoiseError("the vco subcircuit has no first stage xs1 of ring_stage")
    return f".subckt vco_probe {ports} s1_p s1_n tail1\n" + "\n".join(lines) + "\n.ends vco_probe\n"


def instance(netlist_text, cell, name, nets):
    """An instance line of a netlist cell, its ports connected by name."""
    ports = subcircuit(netlist_text, cell)[0].split()
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NoiseError(f"{cell} ports {missing} have no connection in the noise decks")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def bias_instance(netlist_text):
    """The bias block on, at its first preset level."""
    return instance(netlist_text, "bias", "xbias", {"pd": "0", "high": "0", "vbn": "vbn", "vbp": "vbp",
                                                     "vpreset": "vpreset", "vdd": "vdd", "vss": "0"})


# ring impulse sensitivity

def kick_times(period, count=KICKS, start=KICK_START, spacing=KICK_SPACING):
    """Centres of the kicks: one every spacing periods plus 1/count, so the kicks step through one cycle."""
    return start + np.arange(count) * (spacing + 1 / count) * period


def isf_deck(header, netlist, band, vctrl, vbn, node, period, data, count=KICKS, source=None):
    """The loaded ring at its lock point, with charge kicks on one node of stage 1 (s1_n or tail1), or
    none for the reference run (node None).

    vctrl and the footer bias vbn_ring are held at their operating points, so the ISF is that of the
    ring alone. The noise of vbn_ring is counted apart, through the footer gain.
    """
    text = Path(netlist).read_text()
    ring = probe_stage(text) + probe_ring((ROOT / "spice" / "vco.sp").read_text())
    bits = "\n".join(f"vband{bit} b{bit} 0 {{{'vdd' if (band >> bit) & 1 else '0'}}}" for bit in range(4))
    times = kick_times(period, count)
    current = KICK_CHARGE / (KICK_RISE + KICK_WIDTH)
    stop = times[-1] + (KICK_SPACING + 0.5) * period
    knots = []
    for centre in times:
        start = centre - KICK_RISE - KICK_WIDTH / 2
        knots += [(start, 0.0), (start + KICK_RISE, current), (start + KICK_RISE + KICK_WIDTH, current),
                  (start + 2 * KICK_RISE + KICK_WIDTH, 0.0)]
    points = " ".join(f"{time:.6e} {value:.6e}" for time, value in knots)
    kick = f"ikick 0 {node} pwl(0 0 {points})" if node else "* the reference run is not kicked"
    kick = source or kick
    loads = [f"vbias vbn_ring 0 {vbn:.6f}",
             instance(text, "mmd_inbuf", "xin", {"in": "vco_p", "ck": "ck0", "vdd": "vdd", "vss": "0"}),
             instance(text, "outbuf", "xob", {"in_p": "vco_p", "in_n": "vco_n", "clk": "clk", "out": "clk_out_int",
                                              "vdd": "vdd", "vss": "0"}),
             # The clock gate is cut to its input stage, as in the oscillator decks. Its flip-flops load
             # only the gate's own inner clock and took a third of each run.
             "xgate clk 0 vdd 0 gate_input"]
    body = "\n".join(loads)
    return f"""NIARA ring impulse sensitivity
.include {header}
.include {netlist}
{ring}
vip vdd 0 {{vdd}}
vctl vctrl 0 {vctrl:.6f}
{bits}
{body}
xvco vctrl b0 b1 b2 b3 vbn_ring vco_p vco_n vdd 0 s1_p s1_n tail1 vco_probe
{GATE_INPUT}{kick}
.ic v(vco_p)=0 v(vco_n)={{vdd}}
.option method=trap
.tran 1p {stop:.6e} 0 {ISF_STEP}
.control
run
wrdata {data} v(vco_p) v(vco_n) v(s1_p) v(s1_n) v(tail1) v(vbn_ring)
.endc
.end
"""


ISF_COLUMNS = ("vco_p", "vco_n", "out_p", "out_n", "tail", "vbn")


def edge_train(waves):
    """Rising and falling crossings of the differential output, after the start-up."""
    difference = waves["vco_p"] - waves["vco_n"]
    at, sense = waveform.crossings(waves["time"], difference, 0.0)
    return at[sense == 1], at[sense == -1]


def kick_shifts(reference, kicked, kicks, period, recovery=RECOVERY):
    """Edge delay caused by each kick, against the unkicked run.

    reference and kicked are (rising, falling) crossing times of the two runs. Their difference is a
    constant plus one step at each kick, fitted by least squares over the edges that are not within
    `recovery` periods after a kick, where the amplitude is still recovering. The unkicked run takes
    out the ring's own slow settling, which at ss moves the period by 30 fs over the run.
    """
    kicks = np.asarray(kicks, dtype=float)
    pairs = []
    for sense in range(2):
        base, moved = np.asarray(reference[sense], dtype=float), np.asarray(kicked[sense], dtype=float)
        count = min(base.size, moved.size)
        if abs(base.size - moved.size) > 1 or count < 4:
            raise NoiseError("the kicked and unkicked runs do not have the same edges")
        if np.any(np.abs(moved[:count] - base[:count]) > period / 4):
            raise NoiseError("a kicked edge moved more than a quarter period")
        pairs.append(np.column_stack([base[:count], moved[:count] - base[:count]]))
    edges, delays = np.concatenate(pairs).T

    # keep the edges from the period before the first kick on, away from any kick's recovery
    since = edges[:, None] - kicks[None, :]
    recovering = np.any((since > -0.1 * period) & (since < recovery * period), axis=1)
    keep = (edges > kicks[0] - 1.5 * period) & ~recovering
    edges, delays, since = edges[keep], delays[keep], since[keep]
    steps = (since > 0).astype(float)
    matrix = np.column_stack([np.ones_like(edges), steps])
    solution, _, rank, _ = np.linalg.lstsq(matrix, delays, rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("some kick has no settled edge after it")
    spread = float(np.max(np.abs(matrix @ solution - delays)))
    if spread > SPREAD_LIMIT * period:
        raise NoiseError(f"the edges stray {spread * 1e12:.2f} ps from a steady delay with steps")
    return solution[1:], spread


def kick_phases(kicks, rising):
    """Phase of each kick in cycles, 0 at a rising crossing of the unkicked differential output."""
    rising = np.asarray(rising, dtype=float)
    index = np.searchsorted(rising, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= rising.size):
        raise NoiseError("a kick lies outside the unkicked edge train")
    return (np.asarray(kicks) - rising[index]) / (rising[index + 1] - rising[index])


def isf_from_shifts(shifts, period, charge=KICK_CHARGE):
    """Phase sensitivity in rad per coulomb: a later edge is a phase lost."""
    return -2 * np.pi * np.asarray(shifts) / (period * charge)


def periodic_resample(phases, values, points):
    """Values at `points` evenly spaced phases, through the Fourier series of the samples."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    harmonics = (phases.size - 1) // 2
    order = np.arange(-harmonics, harmonics + 1)
    basis = np.exp(2j * np.pi * np.outer(phases, order))
    coefficients = np.linalg.lstsq(basis, values.astype(complex), rcond=None)[0]
    grid = np.arange(points) / points
    return np.real(np.exp(2j * np.pi * np.outer(grid, order)) @ coefficients)


def stage_trajectory(waves, period, first_edge, points=PHASES):
    """Stage 1 node voltages at evenly spaced phases of one cycle from first_edge."""
    grid = first_edge + np.arange(points) / points * period
    if grid[0] < waves["time"][0] or grid[-1] > waves["time"][-1]:
        raise NoiseError("the cycle for the bias points lies outside the run")
    columns = {"in_p": "vco_n", "in_n": "vco_p", "out_p": "out_p", "out_n": "out_n", "tail": "tail",
               "vbn": "vbn"}
    return {node: np.interp(grid, waves["time"], waves[column]) for node, column in columns.items()}


def measure_isf(folder, header, netlist, band, vctrl, vbn, period, workers=2, kicks=KICKS):
    """Impulse sensitivity of a stage output and of a stage tail, and the node voltages over a cycle."""
    jobs = {"still": None, "out": "s1_n", "tail": "tail1"}

    def run(item):
        name, node = item
        spice.run(isf_deck(header, netlist, band, vctrl, vbn, node, period, f"isf_{name}.txt", kicks), folder,
                  f"isf_{name}")
        return name, spice.read_wrdata(Path(folder) / f"isf_{name}.txt", ISF_COLUMNS)

    if workers > 1:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(pool.map(run, jobs.items()))
    else:
        results = dict(map(run, jobs.items()))
    return isf_analysis(results, period, kicks)


def isf_analysis(results, period, count=KICKS):
    """ISF samples of each kicked node, the period and the stage trajectory, from the kicked and unkicked runs."""
    kicks = kick_times(period, count)
    reference = edge_train(results["still"])
    rising = reference[0]
    last = rising[-11:]
    if last.size < 11 or last[-1] < kicks[-1] + period:
        raise NoiseError("the unkicked run is too short")
    measured = (last[-1] - last[0]) / 10
    phases = kick_phases(kicks, rising)
    found = {}
    for name in results:
        if name == "still":
            continue
        shifts, spread = kick_shifts(reference, edge_train(results[name]), kicks, measured)
        found[name] = (phases, isf_from_shifts(shifts, measured))
        print(f"isf {name}: {kicks.size} kicks, fit spread {spread * 1e15:.1f} fs, largest shift "
              f"{np.max(np.abs(shifts)) * 1e15:.0f} fs", flush=True)
    print(f"isf: unkicked period {measured * 1e12:.3f} ps", flush=True)
    trajectory = stage_trajectory(results["still"], measured, last[-2])
    return found, measured, trajectory


# check of the ISF by an injected noise current

def period_jitter(isf, period, density):
    """rms period jitter (s) of a white current of one-sided density (A^2/Hz) through an ISF (rad/C)."""
    return period / (2 * np.pi) * float(np.sqrt(np.mean(np.asarray(isf) ** 2) * density / 2 * period))


def injection_check(folder, header, netlist, band, vctrl, vbn, density, seed, step=1e-12):
    """Period jitter of the ring with a seeded white current into s1_n, against the ISF's prediction.

    folder must hold the kicked and unkicked runs of a jitter estimate at the same point. Returns the
    measured and predicted rms period jitter (s) and the count of periods measured.
    """
    folder = Path(folder)
    period = 1 / F_OUT
    stop = kick_times(period)[-1] + (KICK_SPACING + 0.5) * period
    times = np.arange(0.0, stop, step)
    current = np.random.default_rng(seed).normal(0.0, np.sqrt(density / (2 * step)), times.size)
    current[times < KICK_START] = 0.0
    points = " ".join(f"{time:.4e} {value:.4e}" for time, value in zip(times, current))
    name = f"injected_{seed}"
    spice.run(isf_deck(header, netlist, band, vctrl, vbn, "s1_n", period, f"{name}.txt",
                       source=f"inoise 0 s1_n pwl({points})"), folder, name)
    results = {key: spice.read_wrdata(folder / f"isf_{key}.txt", ISF_COLUMNS) for key in ("still", "out")}
    found, measured_period, _ = isf_analysis(results, period)
    still = edge_train(results["still"])[0]
    moved = edge_train(spice.read_wrdata(folder / f"{name}.txt", ISF_COLUMNS))[0]
    count = min(still.size, moved.size)
    if abs(still.size - moved.size) > 1 or count < 20:
        raise NoiseError("the injected and unkicked runs do not have the same edges")
    delay = (moved[:count] - still[:count])[still[:count] > KICK_START + period]
    measured = float(np.std(np.diff(delay)))
    predicted = period_jitter(periodic_resample(*found["out"], PHASES), measured_period, density)
    return measured, predicted, delay.size - 1


# device noise at the cycle's bias points

def device_noise_deck(header, devices, trajectory, vdd, vctrl, data, op_data):
    """Every stage device at every phase of the cycle, each held at its terminal voltages.

    The drain currents are summed into one output by a chain of current-controlled sources, so one
    noise analysis gives every device's own contribution. Shared offsets on the two footer gates give
    their transconductance by a difference of operating points.
    """
    levels = dict(trajectory, vdd=vdd, vss=0.0, vctrl=vctrl)
    offsets = {"vbn": "d9", "vctrl": "d10"}
    lines = ["vdel9 d9 0 0", "vdel10 d10 0 0", "vin gin 0 0 ac 1", "rin gin 0 1k"]
    names, sense, sensed = [], [], []
    for name, model, fins, length, drain, gate, source, bulk in devices:
        for phase in range(trajectory["tail"].size):
            tag = f"{name.lower()}p{phase}"
            voltage = {node: float(np.broadcast_to(levels[node], trajectory["tail"].shape)[phase])
                       for node in (drain, gate, source, bulk)}
            lines += [f"vd{tag} {tag}d 0 {voltage[drain]:.6f}",
                      f"vg{tag} {tag}g {offsets.get(gate, '0')} {voltage[gate]:.6f}",
                      f"vs{tag} {tag}s 0 {voltage[source]:.6f}",
                      f"vb{tag} {tag}b 0 {voltage[bulk]:.6f}",
                      f"n{tag} {tag}d {tag}g {tag}s {tag}b {model} nfin={fins} l={length}"]
            names.append(tag)
            if gate in offsets:
                sense.append(tag)
        if gate in offsets:
            sensed.append(name)

    # chain the drain currents into one output node
    previous = "0"
    for index, tag in enumerate(names):
        node = "sum" if index == len(names) - 1 else f"sum{index}"
        lines.append(f"hsum{index} {node} {previous} vd{tag} 1")
        previous = node
    currents = " ".join(f"i(vd{tag})" for tag in sense)
    body = "\n".join(lines)
    return f"""NIARA ring device noise over the cycle
.include {header}
{body}
.control
noise v(sum) vin {NOISE_FREQUENCIES} 1
setplot noise1
wrdata {data} {' '.join(f'onoise_n{tag}' for tag in names)}
op
wrdata {op_data}_base.txt {currents}
alter vdel9 dc = {GATE_STEP}
op
wrdata {op_data}_vbn.txt {currents}
alter vdel9 dc = 0
alter vdel10 dc = {GATE_STEP}
op
wrdata {op_data}_vctrl.txt {currents}
.endc
.end
""", names, sensed


def read_noise_table(path, names):
    """Frequencies and one noise density row per name (A^2/Hz) from a wrdata file of amplitude densities."""
    try:
        data = spice.read_wrdata(path, names, least=3)
    except spice.SimulationError as error:
        raise NoiseError(str(error)) from None
    frequency = data["time"]
    densities = np.array([data[name] for name in names])
    if np.any(densities < 0):
        raise NoiseError(f"{path} holds a negative density")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path} has no rising frequency column")
    return frequency, densities ** 2


def read_currents(path, count):
    """Operating-point values written by wrdata, one a vector."""
    names = [str(index) for index in range(count)]
    try:
        data = spice.read_wrdata(path, names, least=1)
    except spice.SimulationError as error:
        raise NoiseError(str(error)) from None
    if data["time"].size != 1:
        raise NoiseError(f"{path} holds {data['time'].size} rows, expected one")
    return np.array([data[name][0] for name in names])


def flicker_fit(frequency, density, tolerance=FIT_TOLERANCE):
    """White level and flicker coefficient of S(f) = white + flicker / f, checked against every point."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.all(density == 0):
        return 0.0, 0.0
    if np.any(density <= 0):
        raise NoiseError("a noise density is zero at some frequencies only")
    matrix = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    error = np.max(np.abs((white + flicker / frequency) / density - 1))
    if error > tolerance:
        raise NoiseError(f"the density is not white plus 1/f within {tolerance:.0%} (off by {error:.1%})")
    return white, flicker


# ring phase noise from the ISF and the device noise

def node_isf(samples, points=PHASES):
    """ISF of every stage node on the phase grid: out_n kicked, out_p half a cycle later, supplies quiet."""
    if points % 2:
        raise NoiseError("the phase grid needs an even number of points")
    out = periodic_resample(*samples["out"], points)
    return {"out_n": out, "out_p": np.roll(out, points // 2), "tail": periodic_resample(*samples["tail"], points),
            "vdd": np.zeros(points), "vss": np.zeros(points)}


def ring_coefficients(isf, devices, white, flicker):
    """Frequency-noise coefficients of the ring, per device: white (rad^2/s^2/Hz) and flicker (rad^2/s^2).

    A drain noise current leaves its drain node and enters its source node. The white part is weighted
    by the ISF squared at each phase, and the flicker part by the ISF's mean, each with the device's own
    density at that phase, for the three stages alike.
    """
    table = {}
    for index, (name, _, _, _, drain, _, source, _) in enumerate(devices):
        weight = isf[source] - isf[drain]
        white_part = STAGES * float(np.mean(weight ** 2 * white[index]))
        flicker_part = STAGES * float(np.mean(weight * np.sqrt(flicker[index]))) ** 2
        table[name] = (white_part, flicker_part)
    return table


def phase_noise(frequency, white, flicker):
    """Single-sideband phase noise (rad^2/Hz, L = S_phi / 2) of a frequency noise white + flicker / f."""
    frequency = np.asarray(frequency, dtype=float)
    return (white + flicker / frequency) / (2 * np.pi * frequency) ** 2 / 2


def footer_gain(isf, devices, gm):
    """Oscillator gain (Hz/V) of a gate voltage common to the stages, from the transconductance at each
    phase of the devices it drives (gm by device name)."""
    total = 0.0
    for name, _, _, _, drain, _, source, _ in devices:
        if name in gm:
            total += float(np.mean((isf[source] - isf[drain]) * gm[name]))
    return STAGES * total / (2 * np.pi)


# pump, bias and filter noise

PUMP_NOISE = """NIARA pump and bias noise
.include {header}
.include {netlist}
vip vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
{bias}
vin gin 0 0 ac 1
rin gin 0 1k
vouton outon 0 {vctrl:.6f}
vouidle outidle 0 {vctrl:.6f}
{pumps}
hon son 0 vouton 1
hidle sidle 0 vouidle 1
.control
noise v(son) vin {frequencies}
setplot noise1
wrdata {tag}_on.txt onoise_spectrum
noise v(sidle) vin {frequencies}
setplot noise3
wrdata {tag}_idle.txt onoise_spectrum
noise v(vbn_ring) vin {frequencies}
setplot noise5
wrdata {tag}_vbn.txt onoise_spectrum
op
wrdata {tag}_op.txt v(vbn_ring)
.endc
.end
"""


def pump_bias(netlist_text, code):
    """The bias lines of the pump deck, with the footer bias filter and the pump current DAC when the netlist
    has them, the DAC at code.

    Returns the lines and the net that the pumps take as vbn.
    """
    filtered = re.search(r"(?im)^\.subckt\s+ring_filter\b", netlist_text) is not None
    lines = [bias_instance(netlist_text),
             instance(netlist_text, "ring_bias", "xring_bias", {"vbp": "vbp", "vdd": "vdd", "vss": "0",
                                                                 "vbn_ring": "vbn_rb" if filtered else "vbn_ring"})]

    # The footer bias filter runs with its bypass open, as in lock, so its resistor's noise is counted.
    if filtered:
        lines.append(instance(netlist_text, "ring_filter", "xring_filter", {"vbn_in": "vbn_rb", "preset": "low",
                                                                            "vbn_ring": "vbn_ring", "vdd": "vdd",
                                                                            "vss": "0"}))
    if not re.search(r"(?im)^\.subckt\s+pump_dac\b", netlist_text):
        return lines, "vbn"
    if code is None:
        raise NoiseError("the netlist has a pump current DAC, so the estimate needs the pump code")
    nets = {"vbp": "vbp", "vbn_cp": "vbn_cp", "vdd": "vdd", "vss": "0"}
    nets.update({f"code{bit}": "high" if (int(code) >> bit) & 1 else "low" for bit in range(4)})
    lines.append(instance(netlist_text, "pump_dac", "xdac", nets))
    return lines, "vbn_cp"


def pump_noise(folder, header, netlist, vdd, vctrl, code=None):
    """Output current noise of the tracking pump pumping (up and dn on) and idle, and the ring bias noise."""
    text = Path(netlist).read_text()
    lines, vbn = pump_bias(text, code)
    pumps = [instance(text, "chargepump", name, {"up": level, "dn": level, "en": "high", "vbn": vbn, "vbp": "vbp",
                                                 "out": out, "vdd": "vdd", "vss": "0"})
             for name, level, out in (("xon", "high", "outon"), ("xidle", "low", "outidle"))]
    deck = PUMP_NOISE.format(header=header, netlist=netlist, vdd=vdd, vctrl=vctrl, frequencies=PUMP_FREQUENCIES,
                             tag="pump_noise", bias="\n".join(lines), pumps="\n".join(pumps))
    spice.run(deck, folder, "pump_noise", rows=False)
    found = {}
    for part in ("on", "idle", "vbn"):
        frequency, density = read_noise_table(Path(folder) / f"pump_noise_{part}.txt", [part])
        if frequency[0] > BAND[0] or frequency[-1] < BAND[1]:
            raise NoiseError(f"the pump noise run does not span {BAND[0]:.0e} to {BAND[1]:.0e} Hz")
        found[part] = (frequency, density[0])
    found["vbn_ring"] = float(read_currents(Path(folder) / "pump_noise_op.txt", 1)[0])
    return found


def spectrum_at(points, density, frequency):
    """A measured density interpolated on log scales, inside the measured span only."""
    points, density = np.asarray(points, dtype=float), np.asarray(density, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < points[0] * 0.999) or np.any(frequency > points[-1] * 1.001):
        raise NoiseError("a density is asked for outside its measured span")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(points), np.log(floor)))


def gated_pump(frequency, pumping, idle, duty):
    """Mean output noise of a pump that is on for a fraction duty of each cycle.

    Gating passes a fraction duty of the white level, but the flicker part is held through each pulse
    and reaches the filter as a charge, so it passes as duty squared. The white level is the pumping
    density's least value from 1 to 100 MHz.
    """
    on = spectrum_at(*pumping, frequency)
    flat = (pumping[0] >= 1e6) & (pumping[0] <= 1e8 * 1.001)
    if not np.any(flat):
        raise NoiseError("the pump noise run has no point from 1 to 100 MHz")
    white = float(np.min(pumping[1][flat]))
    return duty * np.minimum(on, white) + duty ** 2 * np.maximum(on - white, 0) + (1 - duty) * spectrum_at(
        *idle, frequency)


# modulator

def modulator_error(model, count=MODULATOR_CYCLES, ni=20, frac=1024):
    """Divider phase error (oscillator periods) of the dithered MASH 1-1-1 at the jitter point.

    The dither moves the mean ratio half an LSB above N.F, so the phase is taken about its fitted line.
    """
    ratios = model.Mash111(ni, frac, dither=True).ratios(count).astype(float)
    error = np.cumsum(ratios - (ni + frac / 65536))
    index = np.arange(error.size)
    slope, offset = np.polyfit(index, error, 1)
    return error - (slope * index + offset)


def clipped_spectrum(error, c, frequency, f_ref=F_REF, segment=1 << 14):
    """Two-sided spectrum (periods^2 a cycle) of the error clipped at c periods, at frequencies in Hz."""
    from scipy.signal import welch

    clipped = np.clip(np.asarray(error, dtype=float), -c, c)
    if clipped.size < 4 * segment:
        raise NoiseError("too few modulator cycles for the spectrum")
    points, density = welch(clipped, fs=1.0, window="hann", nperseg=segment, detrend="constant",
                            return_onesided=True)
    # welch's one-sided density holds both sides: halve it for the two-sided spectrum a cycle
    points, density = points[1:], density[1:] / 2
    return np.exp(np.interp(np.log(np.asarray(frequency) / f_ref), np.log(points), np.log(density)))


# loop shaping and the total

def header_temperature(header):
    """Simulation temperature (K) from the corner header."""
    found = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", Path(header).read_text())
    if not found:
        raise NoiseError(f"{header} sets no .temp")
    return float(found[1]) + CELSIUS


def integrated_jitter(frequency, ssb, f_out=F_OUT, band=BAND):
    """rms jitter (s) of a single-sideband phase noise (rad^2/Hz) integrated over band."""
    frequency, ssb = np.asarray(frequency, dtype=float), np.asarray(ssb, dtype=float)
    if frequency.ndim != 1 or frequency.shape != ssb.shape or frequency.size < 2:
        raise NoiseError("a phase noise spectrum needs matching frequency and density arrays")
    if not (np.all(np.isfinite(ssb)) and np.all(ssb >= 0)):
        raise NoiseError("a phase noise spectrum holds a negative or non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise NoiseError(f"the spectrum does not span {band[0]:.0e} to {band[1]:.0e} Hz")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    variance = np.trapezoid(2 * ssb[inside], frequency[inside])
    return float(np.sqrt(variance) / (2 * np.pi * f_out))


def shaped_sources(frequency, loop, parts, fit, temperature):
    """Output single-sideband phase noise (rad^2/Hz) of every source through the tracking loop.

    loop is the model's linear analysis at the jitter point; parts holds the ring coefficients, the
    pump and bias densities, the footer gain and the modulator's clipped spectrum.
    """
    s = 2j * np.pi * frequency
    to_output = np.abs(loop["closed"]) ** 2
    from_oscillator = np.abs(1 - loop["closed"]) ** 2
    t_ref = 1 / fit.f_ref
    kvco = loop["kvco"]
    omega = 2 * np.pi * frequency
    timing_to_phase = (2 * np.pi * F_OUT) ** 2 / 2

    sources = {}
    white, flicker = parts["ring"]
    sources["ring"] = phase_noise(frequency, white, flicker) * from_oscillator
    sources["ring bias"] = (2 * np.pi * parts["footer_gain"]) ** 2 * parts["vbn"] / omega ** 2 / 2 * from_oscillator
    sources["pump"] = timing_to_phase * parts["pump"] * (t_ref / loop["current"]) ** 2 * to_output
    divider = fit.c1 / (fit.c1 + fit.c2 + s * fit.r * fit.c1 * fit.c2)
    resistor = 4 * BOLTZMANN * temperature * fit.r
    sources["filter resistor"] = (2 * np.pi * kvco) ** 2 * resistor * np.abs(divider) ** 2 / omega ** 2 / 2 \
        * from_oscillator
    t_vco = 1 / F_OUT
    sources["modulator"] = timing_to_phase * 2 * parts["modulator"] * t_vco ** 2 * t_ref / loop["gain"] ** 2 \
        * to_output
    sources["reference"] = 10 ** (REFERENCE_FLOOR_DBC / 10) * RATIO ** 2 * to_output
    return sources


BUDGET_PS = {"ring": 1.5, "modulator": 0.8, "pump and resistor": 1.0, "divider and buffers": 0.3}
GRID = np.logspace(4, 8, 401)


def loop_at(linear, frequency):
    """The model's closed-loop transfer moved onto the estimate's frequencies."""
    points = np.log(np.asarray(linear.frequencies, dtype=float))
    if points[0] > np.log(frequency[0]) + 1e-6 or points[-1] < np.log(frequency[-1]) - 1e-6:
        raise NoiseError("the model's linear analysis does not span the jitter band")
    closed = np.interp(np.log(frequency), points, np.real(linear.closed_loop)) + 1j * np.interp(
        np.log(frequency), points, np.imag(linear.closed_loop))
    return {"closed": closed, "kvco": linear.kvco, "current": linear.current, "gain": linear.gain}


def write_tables(folder, frequency, sources, jitters, corner):
    """The spectrum by source (dBc/Hz) and the jitter by source, as CSV files in the run folder."""
    names = list(sources)
    spectrum = Path(folder) / f"noise_spectrum_{corner}.csv"
    with open(spectrum, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz"] + names + ["total"])
        total = sum(sources.values())
        for index, value in enumerate(frequency):
            row = [sources[name][index] for name in names] + [total[index]]
            writer.writerow([f"{value:.6e}"] + [f"{10 * np.log10(max(item, 1e-300)):.3f}" for item in row])
    summary = Path(folder) / f"noise_jitter_{corner}.csv"
    with open(summary, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["source", "jitter_ps"])
        for name, value in jitters.items():
            writer.writerow([name, f"{value:.4f}"])
    return spectrum, summary


def jitter(folder, header, netlist, vdd, fit, model=None, point=None, code=None, workers=2, kicks=KICKS):
    """Integrated jitter estimate (ps rms, 10 kHz to 100 MHz at 5.00390625 GHz) and its table by source.

    model is the loop model module (niara.model when None). point is the band and control voltage of
    the jitter frequency; when None, the loaded oscillator is searched for it. Every ngspice run goes
    into folder/noise. The table lists, for each source, its output phase noise in dBc/Hz on GRID and
    its rms jitter in ps.
    """
    if model is None:
        from niara import model
    from niara.oscillator import lock_point

    folder = Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    devices = stage_devices(text)
    temperature = header_temperature(header)

    # lock point of the jitter frequency
    if point is None:
        band, vctrl, _ = lock_point(folder, header, netlist, vdd, target=F_OUT, workers=workers)
    else:
        band, vctrl = point
    print(f"noise estimate at band {band}, vctrl {vctrl:.4f} V, {F_OUT / 1e9:.8f} GHz", flush=True)

    # pump and bias, which also give the footer bias operating point
    pumps = pump_noise(folder, header, netlist, vdd, vctrl, fit.pump_code if code is None else code)
    print(f"footer bias vbn_ring at {pumps['vbn_ring']:.4f} V", flush=True)

    # ring impulse sensitivity and bias points
    samples, period, trajectory = measure_isf(folder, header, netlist, band, vctrl, pumps["vbn_ring"], 1 / F_OUT,
                                              workers, kicks)
    if abs(period * F_OUT - 1) > 0.01:
        raise NoiseError(f"the kicked ring runs at {1e-9 / period:.4f} GHz, over 1 % from the jitter point")
    isf = node_isf(samples)

    # device noise over the cycle
    deck, names, sensed = device_noise_deck(header, devices, trajectory, vdd, vctrl, "device_noise.txt",
                                           "device_op")
    spice.run(deck, folder, "device_noise", rows=False)
    points, densities = read_noise_table(folder / "device_noise.txt", names)
    fits = np.array([flicker_fit(points, density) for density in densities]).reshape(len(devices), PHASES, 2)
    count = len(sensed) * PHASES
    base = read_currents(folder / "device_op_base.txt", count)
    by_device = {}
    for gate in ("vbn", "vctrl"):
        gm = -(read_currents(folder / f"device_op_{gate}.txt", count) - base) / GATE_STEP
        by_device[gate] = {name: gm[index * PHASES:(index + 1) * PHASES] for index, name in enumerate(sensed)}
    per_device = ring_coefficients(isf, devices, fits[:, :, 0], fits[:, :, 1])
    ring_white = sum(value[0] for value in per_device.values())
    ring_flicker = sum(value[1] for value in per_device.values())
    vbn_gain = footer_gain(isf, devices, by_device["vbn"])
    vctrl_gain = footer_gain(isf, devices, by_device["vctrl"])
    print(f"ring: white {ring_white:.3e} rad^2/s, flicker {ring_flicker:.3e} rad^2/s^2, "
          f"flicker corner {ring_flicker / ring_white / 1e6:.2f} MHz", flush=True)
    for name, (white, flicker) in per_device.items():
        print(f"  {name:4s} white {white / ring_white:6.1%}  flicker {flicker / ring_flicker:6.1%}", flush=True)
    print(f"oscillator gain from the ISF and the vctrl footer {vctrl_gain / 1e9:.3f} GHz/V, "
          f"fit {fit.gain(band, vctrl) / 1e9:.3f} GHz/V; footer bias gain {vbn_gain / 1e9:.3f} GHz/V", flush=True)

    # modulator through the clipped detector
    error = modulator_error(model)
    c = fit.clip_point(band, vctrl) * F_OUT
    gain = float(np.mean(np.abs(error) < c))
    duty = (fit.t_rst + np.mean(np.minimum(np.abs(error), c)) / F_OUT / 2) * fit.f_ref
    print(f"modulator: error rms {np.std(error):.3f} T_vco, clip point {c:.3f} T_vco, gain {gain:.3f}, "
          f"floor {model.folded_floor(error, c):.5f} T_vco^2 a cycle; pump duty {duty:.3f}", flush=True)

    # shape by the tracking loop at the jitter point
    linear = model.linear(fit, band, vctrl, RATIO, code, gain=gain)
    loop = loop_at(linear, GRID)
    parts = {"ring": (ring_white, ring_flicker), "footer_gain": vbn_gain,
             "vbn": spectrum_at(*pumps["vbn"], GRID),
             "pump": gated_pump(GRID, pumps["on"], pumps["idle"], duty),
             "modulator": clipped_spectrum(error, c, GRID, fit.f_ref)}
    sources = shaped_sources(GRID, loop, parts, fit, temperature)
    jitters = {name: 1e12 * integrated_jitter(GRID, density) for name, density in sources.items()}
    total = 1e12 * integrated_jitter(GRID, sum(sources.values()))
    jitters["total"] = total
    write_tables(Path(folder).parent, GRID, sources, jitters, fit.corner)
    print(f"loop at the jitter point: bandwidth {linear.bandwidth_hz / 1e6:.2f} MHz, "
          f"phase margin {linear.phase_margin_deg:.1f} deg", flush=True)
    for name, value in jitters.items():
        print(f"jitter estimate, {name}: {value:.3f} ps rms", flush=True)
    pump_and_resistor = float(np.hypot(jitters["pump"], jitters["filter resistor"]))
    print(f"against the budget: ring {jitters['ring']:.2f} ps ({BUDGET_PS['ring']}), modulator "
          f"{jitters['modulator']:.2f} ps ({BUDGET_PS['modulator']}), pump and resistor {pump_and_resistor:.2f} ps "
          f"({BUDGET_PS['pump and resistor']}), divider and buffers not estimated ({BUDGET_PS['divider and buffers']})",
          flush=True)
    table = [{"source": name, "frequency": GRID, "ssb_dbc": 10 * np.log10(np.maximum(density, 1e-300)),
              "jitter_ps": jitters[name]} for name, density in sources.items()]
    return total, table
