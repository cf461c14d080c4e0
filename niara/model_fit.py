"""Block measurements for the loop model at one corner"""

import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from niara import loop_measure, pfd_measure, spice
from niara.pump_measure import pulse_charge
from niara.model import LoopFit, ModelError
from niara.oscillator import FASTEST_RING, GATE_INPUT, cycle_limit

ROOT = Path(__file__).resolve().parents[1]
F_REF = 250e6
EDGE = 20e-12
ROW_BANDS = (0, 15)
LOCAL_STEP = 12e-3
OSCILLATOR_STOP = 1.2e-9
LONGEST_STOP = 3.2e-9
EDGE_PERIODS = 4.3
# Band 0 is taken to run no slower than 2.5 times this, the oscillator bench's lowest at ss less margin.
SLOWEST_ROW = 1.8e9
# Band 15 runs at 0.42 to 0.43 of band 0 at the same vctrl at tt. The bank grows by cscale at ss, so less
# margin is taken for it. A ring that falls short is run again to the longest stop.
SLOW_SHARE = 0.33
OSCILLATOR_FROM = 0.4e-9
RINGS_PER_DECK = 4
DIVIDER_RATIO = 13
# Counting starts at 0.4 ns, where at tt the divider's count is already whole and the ring's period is within
# 0.1 ps of its last.
DIVIDER_FROM = 0.4e-9
LOCAL_ROUNDS = 2
PFD_CYCLE = 1.0e-9
PFD_STEP = 400e-12
PFD_TAIL = 0.75
ACQ_COPIES = 4

# Step limits. The oscillator rows read frequencies, so each ring deck takes 50 points a cycle of
# its fastest ring (cycle_limit's default). The detector steps, the divider delay and the lock
# charge are picosecond timing figures, so they take 200 points a cycle of the 6.0 GHz ring: 0.833 ps.
TIMING_STEP = cycle_limit(6.0e9, 200)
# Highest frequency expected of a ring, for its deck's limit. Band 15 runs at 0.42 (tt) to 0.53 (ff)
# of band 0 at the same vctrl, and a case ring at most 0.5 % above the provisional fit.
SLOW_CEILING = 0.6
FIT_CEILING = 1.05


class Timer:
    """CPU seconds of this process and its simulators, by part."""

    def __init__(self):
        self.parts = {}

    @staticmethod
    def now():
        times = os.times()
        return times.user + times.system + times.children_user + times.children_system

    def run(self, part, function, *arguments):
        start, wall = self.now(), time.monotonic()
        result = function(*arguments)
        spent = self.now() - start
        self.parts[part] = self.parts.get(part, 0.0) + spent
        print(f"model fit: {part} took {time.monotonic() - wall:.0f} s and {spent:.0f} CPU-s", flush=True)
        return result


def _bits(value, width, high="{vdd}"):
    return [high if (value >> bit) & 1 else "0" for bit in range(width)]


def subckt_ports(text, cell):
    """Port names of a subcircuit in a netlist's text, or None when the netlist has no such cell."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        return None
    return match[1].replace("\n+", " ").split()


def place(text, cell, name, nets):
    """An instance line of a leaf, its nets given by port name, so that a port added later fails here."""
    ports = subckt_ports(text, cell)
    if ports is None:
        raise ModelError(f"the netlist holds no {cell}")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ModelError(f"{cell} has ports {', '.join(missing)} that the model's decks do not drive")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def footer_bias(text, suffix="", vbp="vbp", supply="vdd", ground="0"):
    """The ring's footer bias as the IP makes it: ring_bias, then the ring_filter where the netlist has one,
    with its bypass open as in lock."""
    ring_bias = {"vbp": f"{vbp}{suffix}", "vdd": supply, "vss": ground}
    if subckt_ports(text, "ring_filter") is None:
        return [place(text, "ring_bias", f"xring_bias{suffix}", dict(ring_bias, vbn_ring=f"vbn_ring{suffix}"))]
    return [place(text, "ring_bias", f"xring_bias{suffix}", dict(ring_bias, vbn_ring=f"vbn_rb{suffix}")),
            place(text, "ring_filter", f"xring_filter{suffix}",
                  {"vbn_in": f"vbn_rb{suffix}", "preset": ground, "vbn_ring": f"vbn_ring{suffix}", "vdd": supply,
                   "vss": ground})]


def bias_line(text, name, suffix="", high="0", pd="pd", supply="vdd"):
    return place(text, "bias", name, {"pd": pd, "high": high, "vbn": f"vbn{suffix}", "vbp": f"vbp{suffix}",
                                      "vpreset": f"vpreset{suffix}", "vdd": supply, "vss": "0"})


# oscillator
def ring_deck(header, netlist, rings, stop, data, limit):
    """Loaded rings side by side on one bias, each at its own band and control voltage.

    Each ring carries the loads it has in the IP: the divider's input buffer, the output buffer and
    the input stage of the clock gate, which stands in for the whole gate as in the oscillator deck.
    """
    text = Path(netlist).read_text()
    lines = ["NIARA oscillator rows", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'vco.sp'}",
             "vip vdd_ip 0 {vdd}", "vpd pd 0 0", "vclken clk_en 0 0"]
    probes = []
    for index, (band, vctrl) in enumerate(rings):
        bits = _bits(band, 4)
        # Each ring has its own bias, because the rings' kicks on a shared footer bias move their frequency.
        lines += [bias_line(text, f"xbias{index}", str(index), supply="vdd_ip")]
        lines += footer_bias(text, str(index), supply="vdd_ip")
        lines.append(f"vctl{index} vctrl{index} 0 {vctrl:.6f}")
        lines += [f"vband{index}_{bit} b{index}_{bit} 0 {level}" for bit, level in enumerate(bits)]
        lines += [f"xvco{index} vctrl{index} {' '.join(f'b{index}_{bit}' for bit in range(4))} vbn_ring{index} "
                  f"vco_p{index} vco_n{index} vdd_ip 0 vco",
                  f"xin{index} vco_p{index} ck{index} vdd_ip 0 mmd_inbuf",
                  f"xob{index} vco_p{index} vco_n{index} clk{index} clk_out_int{index} vdd_ip 0 outbuf",
                  f"xgate{index} clk{index} clk_en vdd_ip 0 gate_input",
                  f".ic v(vco_p{index})=0 v(vco_n{index})={{vdd}}"]
        probes.append(f"v(vco_p{index})")
    lines.append(GATE_INPUT)
    lines += [".option method=trap", f".tran 1p {stop:.6e} 0 {limit}", ".control", "run",
              f"wrdata {data} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_stop(lowest):
    """Stop time that gives a ring of the lowest expected frequency at least four edges after the start-up."""
    return max(OSCILLATOR_STOP, OSCILLATOR_FROM + EDGE_PERIODS / lowest)


def ring_frequencies(folder, header, netlist, vdd, rings, name, stop, limit):
    """Frequency of each loaded ring in one deck, rerun once at the longest stop if a ring falls short."""
    names = [f"vco{index}" for index in range(len(rings))]
    for attempt in (stop, LONGEST_STOP):
        spice.run(ring_deck(header, netlist, rings, attempt, f"{name}.txt", limit), folder, name)
        waves = spice.read_wrdata(Path(folder) / f"{name}.txt", names)
        edges = [loop_measure.crossings(waves["time"], waves[column], vdd / 2) for column in names]
        edges = [found[found > OSCILLATOR_FROM] for found in edges]
        short = [(band, vctrl) for (band, vctrl), found in zip(rings, edges) if found.size < 4]
        if not short:
            return [(found.size - 1) / (found[-1] - found[0]) for found in edges]
        print(f"{name}: band {short[0][0]} at {short[0][1]:.4f} V made fewer than four edges by "
              f"{1e9 * attempt:.1f} ns", flush=True)
    raise spice.SimulationError(f"{name}: a ring made fewer than four edges by {1e9 * LONGEST_STOP:.1f} ns")


def measure_rings(folder, header, netlist, vdd, rings, tag, workers, expected, fastest):
    """Frequencies of many (band, vctrl) rings, a few to a deck.

    Each deck runs as long as its slowest expected ring needs, at the step limit of the highest
    frequency that its rings can reach (fastest).
    """
    order = sorted(range(len(rings)), key=lambda index: expected[index])
    groups = [order[start:start + RINGS_PER_DECK] for start in range(0, len(order), RINGS_PER_DECK)]
    found = [None] * len(rings)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = [pool.submit(ring_frequencies, folder, header, netlist, vdd, [rings[index] for index in group],
                            f"{tag}{number}", ring_stop(min(expected[index] for index in group)),
                            cycle_limit(max(fastest[index] for index in group)))
                for number, group in enumerate(groups)]
        for group, job in zip(groups, jobs):
            for index, frequency in zip(group, job.result()):
                found[index] = frequency
    return found


def row_voltages(vdd, vpreset, vpreset_high):
    """The window's ends and the two preset levels, where the band search and the calibration count."""
    return sorted({0.15, round(vpreset, 4), round(vpreset_high, 4), round(vdd - 0.15, 6)})


# bias operating point
BIAS = """NIARA bias at rest
.include {header}
.include {netlist}
vip vdd 0 {{vdd}}
vpd pd 0 0
{bias}
{bias_high}
{ring_bias}
.control
op
print v(vbn) v(vbp) v(vpreset) v(vbn_ring) v(vpreset_high)
.endc
.end
"""


def bias_point(folder, header, netlist):
    """Bias voltages at rest, and the preset level with the second level selected where the bias has one."""
    text = Path(netlist).read_text()
    second = "high" in (subckt_ports(text, "bias") or [])
    deck = BIAS.format(header=header, netlist=netlist, bias=bias_line(text, "xbias"),
                       bias_high=bias_line(text, "xbias_high", "_high", high="vdd") if second else
                       "vpreset_high vpreset_high vpreset 0",
                       ring_bias="\n".join(footer_bias(text)))
    log = spice.run_op(deck, folder, "model_bias")
    found = {}
    for name in ("vbn", "vbp", "vpreset", "vbn_ring", "vpreset_high"):
        match = re.search(rf"(?im)^\s*v\({name}\)\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise spice.SimulationError(f"the bias operating point printed no v({name})")
        found[name] = float(match[1])
    return found


# pumps
PUMP = """NIARA pump currents against vctrl
.include {header}
.include {netlist}
vip vdd 0 {{vdd}}
vpd pd 0 0
vhigh high 0 {{vdd}}
vlow low 0 0
vpreset_off preset 0 0
{body}
.control
dc vout {low:.4f} {high:.4f} {step:.4f}
wrdata {data} {probes}
.endc
.end
"""


def pump_deck(text, header, netlist, vdd, codes, reference):
    """Tracking pumps with up held on at every code, one with down held on and the parked pump set at the
    reference code, and the filter with its preset switch open, each through its own 0 V source."""
    lines = [bias_line(text, "xbias"), f"vout out 0 {vdd / 2:.4f}"]

    def source(code):
        if code is None:
            return "vbn"
        nets = {f"code{bit}": "high" if (code >> bit) & 1 else "low" for bit in range(4)}
        nets.update(vbp="vbp", vbn_cp=f"vbn_cp{code}", vdd="vdd", vss="0")
        lines.append(place(text, "pump_dac", f"xdac{code}", nets))
        return f"vbn_cp{code}"

    def pump(name, up, dn, enable, bias, out, cell="chargepump"):
        return place(text, cell, name, {"up": up, "dn": dn, "en": enable, "vbn": bias, "vbp": "vbp",
                                        "out": out, "vdd": "vdd", "vss": "0"})

    probes = []
    biases = {code: source(code) for code in codes}
    for code in codes:
        label = "ref" if code is None else code
        lines += [f"vmu{label} out outu{label} 0", pump(f"xup{label}", "high", "low", "high", biases[code],
                                                         f"outu{label}")]
        probes.append(f"i(vmu{label})")
    lines += ["vmd out outd 0", pump("xdn", "low", "high", "high", biases[reference], "outd"),
              "vml out outl 0"]
    lines += [pump("xpark_trk", "high", "high", "low", biases[reference], "outl"),
              pump("xpark_acq", "high", "high", "low", biases[reference], "outl", cell="chargepump_acq")]
    lines.append(place(text, "loop_filter", "xlf", {"vctrl": "outl", "preset": "preset", "vpreset": "vpreset",
                                                  "vdd": "vdd", "vss": "0"}))
    probes += ["i(vmd)", "i(vml)"]
    return PUMP.format(header=header, netlist=netlist, body="\n".join(lines), low=0.15, high=vdd - 0.15 + 1e-6,
                       step=0.025, probes=" ".join(probes), data="model_pump.txt")


def pump_currents(folder, header, netlist, vdd):
    """Tracking pump up and down currents at the reference code, the parked leakage of the whole pump set,
    and each code's current over the reference code's, against vctrl.

    Every pump of the core sits on vctrl, so the leakage is that of the tracking and acquisition pumps
    parked, with the filter's open preset switch.
    """
    text = Path(netlist).read_text()
    if subckt_ports(text, "pump_dac") is None:
        codes, reference = [None], None
    else:
        from niara import calibration
        codes, reference = list(range(calibration.CODES)), calibration.REFERENCE_CODE
    spice.run(pump_deck(text, header, netlist, vdd, codes, reference), folder, "model_pump", rows=False)
    names = [f"up{code}" for code in codes] + ["dn", "leak"]
    data = spice.read_wrdata(Path(folder) / "model_pump.txt", names)
    labels = {code: f"up{code}" for code in codes}
    vctrl, up, dn, leakage = pump_table({"time": data["time"], "up": data[labels[reference]], "dn": data["dn"],
                                         "leak": data["leak"]})
    scales = {}
    for code in codes:
        if code is None:
            continue
        _, current, _, _ = pump_table({"time": data["time"], "up": data[labels[code]], "dn": data["dn"],
                                       "leak": data["leak"]})
        scales[code] = float(np.mean(current / up))
    return vctrl, up, dn, leakage, reference, scales


def pump_table(data):
    """Control voltage, up and down currents (both positive) and leakage into vctrl from the sweep's columns.

    ngspice writes the swept source as the first column, and a source's current flows from its plus node,
    so a pump that sources current into vctrl reads negative.
    """
    vctrl = np.asarray(data["time"], dtype=float)
    up, dn, leakage = -np.asarray(data["up"]), np.asarray(data["dn"]), -np.asarray(data["leak"])
    if vctrl.size < 3 or np.any(np.diff(vctrl) <= 0):
        raise ModelError("the pump sweep wrote no rising control voltage")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn)) and np.all(np.isfinite(leakage))):
        raise ModelError("the pump sweep holds a non-finite current")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ModelError("a pump sweep gave a current of the wrong sign")
    return vctrl, up, dn, leakage


# tracking pump's charge with up and down pulsed together
LOCK_WIDTHS = (15e-12, 25e-12, 35e-12, 45e-12, 60e-12)
LOCK_FIRST = 1.0e-9
LOCK_LEAD = 0.2e-9
LOCK_TAIL = 1.5e-9
LOCK_QUIET = (0.3e-9, 0.8e-9)

LOCK_CHARGE = """NIARA tracking pump, up and down pulsed together
.include {header}
.include {netlist}
.subckt lock_drive a y vdd vss
N1 m a vdd vdd pmos_lvt nfin=3 l=21n
N2 m a vss vss nmos_lvt nfin=2 l=21n
N3 y m vdd vdd pmos_lvt nfin=3 l=21n
N4 y m vss vss nmos_lvt nfin=2 l=21n
C1 m vss {{cwire}}
.ends
vip vdd 0 {{vdd}}
vpd pd 0 0
vhigh high 0 {{vdd}}
vlow low 0 0
{bias}
{dac}
vpulse pulse_src 0 {wave}
rpulse_up pulse_src up_in 1k
cpulse_up up_in 0 1f
cwire_up up_in 0 {{cwire}}
xdrive_up up_in up vdd 0 lock_drive
rpulse_dn pulse_src dn_in 1k
cpulse_dn dn_in 0 1f
cwire_dn dn_in 0 {{cwire}}
xdrive_dn dn_in dn vdd 0 lock_drive
{pump}
vout out 0 {vctrl:.5f}
.option method=trap
.tran 1p {stop:.6e} 0 {limit}
.control
set num_threads=1
run
wrdata {data} i(vout)
.endc
.end
"""


def lock_schedule():
    """Start and charge window of each pulse pair, and the run's stop time."""
    pulses, start = [], LOCK_FIRST
    for width in LOCK_WIDTHS:
        stop = start + width + EDGE + LOCK_TAIL
        pulses.append((width, start, (start - LOCK_LEAD, stop)))
        start = stop + LOCK_LEAD
    return pulses, pulses[-1][2][1]


def lock_charge(folder, header, netlist, vdd, code, vctrl):
    """Net charge into vctrl (C) of the tracking pump at a code when up and down pulse together, at each
    of LOCK_WIDTHS, the output held at vctrl.

    Both inputs see one pulse source through matched drivers, as the PFD's reset ends both pulses at once.
    The run takes the timing limit, because a 2 ps step moved these charges of a few hundredths of a
    fC by up to half their value.
    """
    text = Path(netlist).read_text()
    pulses, stop = lock_schedule()
    knots = [(0.0, 0.0)]
    for width, start, _ in pulses:
        knots += [(start, 0.0), (start + EDGE, vdd), (start + width, vdd), (start + width + EDGE, 0.0)]
    wave = "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in knots) + ")"
    if subckt_ports(text, "pump_dac") is None:
        dac, bias_net = "", "vbn"
    else:
        nets = {f"code{bit}": "high" if (code >> bit) & 1 else "low" for bit in range(4)}
        nets.update(vbp="vbp", vbn_cp="vbn_cp", vdd="vdd", vss="0")
        dac, bias_net = place(text, "pump_dac", "xdac", nets), "vbn_cp"
    pump = place(text, "chargepump", "xtrk", {"up": "up", "dn": "dn", "en": "high", "vbn": bias_net, "vbp": "vbp",
                                              "out": "out", "vdd": "vdd", "vss": "0"})
    deck = LOCK_CHARGE.format(header=header, netlist=netlist, bias=bias_line(text, "xbias"), dac=dac, wave=wave,
                              pump=pump, vctrl=vctrl, stop=stop, limit=TIMING_STEP,
                              data="model_lock.txt")
    spice.run(deck, folder, "model_lock")
    waves = spice.read_wrdata(Path(folder) / "model_lock.txt", ["current"])

    # vout's plus node is the pump's output, so charge into vctrl reads positive
    current = np.asarray(waves["current"], dtype=float)
    return [(width, pulse_charge(waves["time"], current, window, LOCK_QUIET)) for width, _, window in pulses]


def fitted_lock_charge(rows, width):
    """Charge at a pulse width, linear between the measured widths. The charge does not follow a straight
    line in the width, so no line is fitted through them all."""
    widths = np.array([row[0] for row in rows], dtype=float)
    charges = np.array([row[1] for row in rows], dtype=float)
    if widths.size < 2 or np.any(np.diff(widths) <= 0) or not np.all(np.isfinite(charges)):
        raise ModelError("the lock charge needs two or more finite charges at rising widths")
    if not widths[0] <= width <= widths[-1]:
        raise ModelError(f"the reset delay {1e12 * width:.1f} ps lies outside the pulsed widths")
    return float(np.interp(width, widths, charges))

# phase detector
DETECTOR = """NIARA detector at the lock point
.include {header}
.include {netlist}
.include {root}/spice/pfd.sp
vdd vdd 0 {{vdd}}
vss vss 0 0
vctrl vctrl 0 {vctrl:.5f}
vbp vbp 0 {vbp:.5f}
{ring_bias}
.ic v(vbn_ring)={vbn_ring:.5f}{filter_ic}
{bands}
.subckt pump_in a vdd vss
N1 y a vdd vdd pmos_lvt nfin=3 l=21n
N2 y vdd vdd vdd pmos_lvt nfin=3 l=21n
N3 y a x vss nmos_lvt nfin=4 l=21n
N4 x vdd vss vss nmos_lvt nfin=4 l=21n
N5 z y vdd vdd pmos_lvt nfin=3 l=21n
N6 z y vss vss nmos_lvt nfin=2 l=21n
C1 y vss {{cwire}}
C2 x vss {{cwire}}
C3 z vss {{cwire}}
.ends
.subckt flag_in a vdd vss
N1 y a vdd vdd pmos_lvt nfin=1 l=21n
N2 y a vss vss nmos_lvt nfin=1 l=21n
C1 y vss {{cwire}}
.ends
.subckt clock_in a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2 l=21n
N2 y a vss vss nmos_lvt nfin=2 l=21n
.ends
{ref}{fb}rref refs refr 500
rfb fbs fbr 500
crefr refr 0 {{cwire}}
cfbr fbr 0 {{cwire}}
xinr refr ref vdd vss clock_in
xinf fbr fb vdd vss clock_in
xdut ref fb vctrl vbn_ring b0 b1 b2 b3 up dn up_trk dn_trk clip near vdd vss pfd
{loads}xltu up_trk vdd vss pump_in
xltd dn_trk vdd vss pump_in
xlc clip vdd vss flag_in
xln near vdd vss flag_in
.option method=trap
.tran 1p {stop:.4e} 0 {limit} uic
.control
run
wrdata {data} v(ref) v(fb) v(up) v(dn) v(up_trk) v(dn_trk) v(clip) v(near) v(xdut.xwin.flag) v(xdut.xwin.lock_late)
.endc
.end
"""
DETECTOR_NETS = ("ref", "fb", "up", "dn", "up_trk", "dn_trk", "clip", "near", "flag", "lock_late")


def clock_source(name, node, rises, width, vdd):
    """Inverted clock (a receiver inverts it again) with one pulse of width at each rise."""
    knots = [(0.0, vdd)]
    for rise in rises:
        knots += [(rise, vdd), (rise + EDGE, 0.0), (rise + width, 0.0), (rise + width + EDGE, vdd)]
    text = " ".join(f"{round(t * 1e14) / 1e14:.7e} {v:.4f}" for t, v in knots)
    return f"{name} {node} 0 pwl({text})\n"


def detector_steps(folder, header, netlist, vdd, bias, band, vctrl, tvco):
    """One warm-up launch, then an aligned cycle and a long step of each sign, 1 ns a cycle."""
    # The feedback-led step comes first, so that its feedback pulse has ended before the next one starts.
    phases = [-2.2 * tvco, 0.0, -PFD_STEP, PFD_STEP]
    start = 0.3e-9 + 2.2 * tvco
    rises = [start + cycle * PFD_CYCLE for cycle in range(len(phases))]
    # The run ends once the last cycle's reference has fallen and its flag clock has had time to fall.
    stop = rises[-1] + PFD_TAIL * PFD_CYCLE
    cells = Path(netlist).read_text()
    text = DETECTOR.format(
        header=header, netlist=netlist, root=ROOT, vctrl=vctrl, vbp=bias["vbp"], vbn_ring=bias["vbn_ring"],
        ring_bias="\n".join(footer_bias(cells, ground="vss")),
        filter_ic=f" v(vbn_rb)={bias['vbn_ring']:.5f}" if subckt_ports(cells, "ring_filter") else "",
        bands="\n".join(f"vb{bit} b{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(4)),
        ref=clock_source("vref", "refs", rises, PFD_CYCLE / 2, vdd),
        fb=clock_source("vfb", "fbs", [rise + phase for rise, phase in zip(rises, phases)], PFD_CYCLE / 4, vdd),
        loads="".join(f"xla{copy} up vdd vss pump_in\nxlb{copy} dn vdd vss pump_in\n" for copy in range(ACQ_COPIES)),
        stop=stop, limit=TIMING_STEP, data="model_pfd.txt")
    spice.run(text, folder, "model_pfd")
    waves = spice.read_wrdata(Path(folder) / "model_pfd.txt", DETECTOR_NETS)
    return detector_figures(waves, vdd)


def detector_figures(waves, vdd):
    """t_rst, Δt and W_lock from an aligned cycle and a long step of each sign, after a warm-up cycle.

    W_lock comes from the long steps: near is set when the flag clock falls (t_rst and the flag gates
    after the later edge) before lock_late falls (two chain stages after the first edge).
    """
    steps = pfd_measure.step_table(waves, vdd / 2, PFD_CYCLE, first=1)
    if len(steps) != 3:
        raise ModelError(f"the detector run gave {len(steps)} counted cycles, not 3")
    t_rst = pfd_measure.reset_delay(steps)
    window = pfd_measure.window_width(steps, 0.5 * PFD_STEP)
    time = waves["time"]
    ref = pfd_measure.edges(time, waves["ref"], vdd / 2, 1)
    fb = pfd_measure.edges(time, waves["fb"], vdd / 2, 1)
    flag_falls = pfd_measure.edges(time, waves["flag"], vdd / 2, -1)
    late_falls = pfd_measure.edges(time, waves["lock_late"], vdd / 2, -1)
    reaches = []
    for cycle in (2, 3):
        first, later = sorted((ref[cycle], fb[np.argmin(np.abs(fb - ref[cycle]))]))
        flag = flag_falls[(flag_falls > later) & (flag_falls < later + 0.5 * PFD_CYCLE)]
        late = late_falls[(late_falls > first) & (late_falls < later)]
        if flag.size == 0 or late.size == 0:
            raise ModelError(f"cycle {cycle} of the detector run shows no flag clock or lock tap edge")
        reaches.append((late[0] - first) - (flag[0] - later))
    w_lock = min(reaches)
    if w_lock <= 0:
        raise ModelError(f"the lock window came out at {w_lock * 1e12:.1f} ps")
    return {"t_rst": t_rst, "delta_t": (window.up + window.dn) / 2, "w_lock": w_lock,
            "w_lock_sides": reaches}


# divider
DIVIDER = """NIARA divider delay on the loaded oscillator
.include {header}
.include {netlist}
.include {root}/spice/vco.sp
.include {root}/spice/mmd.sp
vip vdd_ip 0 {{vdd}}
vctl vctrl 0 {vctrl:.6f}
vpd pd 0 0
vclken clk_en 0 0
{sources}
{bias}
{ring_bias}
xvco vctrl b0 b1 b2 b3 vbn_ring vco_p vco_n vdd_ip 0 vco
xmmd vco_p p0 p1 p2 p3 p4 div_clk vdd_ip 0 mmd
xob vco_p vco_n clk clk_out_int vdd_ip 0 outbuf
xgate clk clk_en clk_out vdd_ip 0 clkgate
cload clk_out 0 20f
cdiv div_clk 0 1f
* The divider has no operating point without a shunt: gmin and source stepping both fail at tt.
* Kick the ring with its divider input high. With the input low, the divider's floating TSPC nodes
* leave no operating point at ff and 125 C even with the shunt.
.option rshunt=1e9
.ic v(vco_p)={{vdd}} v(vco_n)=0
.option method=trap
.tran 1p {stop:.6e} 0 {limit}
.control
run
wrdata {data} v(vco_p) v(div_clk)
.endc
.end
"""


def divider_delay(folder, header, netlist, vdd, band, vctrl, ratio, frequency, name="model_divider"):
    """Delay of the divider's output edge after the oscillator edge that ends its count."""
    sources = [f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(_bits(band, 4))]
    sources += [f"vp{bit} p{bit} 0 {level}" for bit, level in enumerate(_bits(ratio, 5))]
    stop = DIVIDER_FROM + 2.3 * ratio / frequency
    cells = Path(netlist).read_text()
    text = DIVIDER.format(header=header, netlist=netlist, root=ROOT, vctrl=vctrl, sources="\n".join(sources),
                          bias=bias_line(cells, "xbias", supply="vdd_ip"),
                          ring_bias="\n".join(footer_bias(cells, supply="vdd_ip")),
                          stop=stop, limit=TIMING_STEP, data=f"{name}.txt")
    spice.run(text, folder, name)
    waves = spice.read_wrdata(Path(folder) / f"{name}.txt", ("vco", "div"))
    oscillator = loop_measure.crossings(waves["time"], waves["vco"], vdd / 2)
    divider = loop_measure.crossings(waves["time"], waves["div"], vdd / 2)
    oscillator = oscillator[oscillator > DIVIDER_FROM / 2]
    divider = divider[divider > DIVIDER_FROM]
    if divider.size < 2:
        raise spice.SimulationError("the divider run made fewer than two output edges")
    errors, counts = loop_measure.count_errors(oscillator, divider, ratio)
    if errors:
        raise spice.SimulationError(f"the divider run counted {counts.tolist()}, not {ratio}")
    return float(np.mean(loop_measure.divider_delay(oscillator, divider)))


# the filter as netlisted
def filter_values(netlist, header):
    """R, C1 and C2 of the loop_filter leaf, with the corner's rscale and cscale applied."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+loop_filter\b(.*?)^\.ends", text)
    if not match:
        raise ModelError("the netlist holds no loop_filter")
    scales = {}
    for name in ("rscale", "cscale"):
        found = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", Path(header).read_text())
        if not found:
            raise ModelError(f"the header sets no {name}")
        scales[name] = float(found[1])
    values = {}
    for name, first, second, key in (("R1", "vctrl", "c1", "r"), ("C1", "c1", "vss", "c1"),
                                     ("C2", "vctrl", "vss", "c2")):
        line = re.search(rf"(?im)^{name}\s+{first}\s+{second}\s+(\S+)", match[1])
        if not line:
            raise ModelError(f"loop_filter holds no {name} from {first} to {second}")
        values[key] = _value(line[1].strip("{}'"), scales)
    return values


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def _value(text, scales):
    product = 1.0
    for factor in text.split("*"):
        factor = factor.strip().lower()
        if factor in scales:
            product *= scales[factor]
            continue
        match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumk])?", factor)
        if not match:
            raise ModelError(f"cannot read the value {text}")
        product *= float(match[1]) * UNITS.get(match[2] or "", 1.0)
    return product


# the whole fit
def _centred(row, vctrl, reach=1.5 * LOCAL_STEP):
    """Whether a band's measured row has a point within reach of vctrl on each side."""
    if row is None:
        return False
    voltages = np.asarray(row[0])
    return bool(np.any((voltages <= vctrl) & (voltages >= vctrl - reach))
                and np.any((voltages >= vctrl) & (voltages <= vctrl + reach)))


def case_points(table, targets, vpreset):
    """Band and control voltage for each target from a provisional fit: the band whose lock point lies
    nearest the preset level, as the counting search at the preset level picks it."""
    points = []
    for target in targets:
        found = [(abs(vctrl - vpreset), band, vctrl) for band in range(16)
                 if (vctrl := table.lock_vctrl(band, target)) is not None]
        if not found:
            raise ModelError(f"no band reaches {target / 1e9:.4f} GHz inside the window")
        _, band, vctrl = min(found)
        points.append((band, vctrl))
    return points


def measure(folder, header, netlist, vdd, corner, targets, workers=1, timer=None):
    """Measure every block the model uses at this corner and return the fit and the case lock points."""
    timer = timer or Timer()
    folder = Path(folder)

    # bias, pumps and filter
    bias = timer.run("bias", bias_point, folder, header, netlist)
    pump_vctrl, up, dn, leakage, reference, scales = timer.run("pump", pump_currents, folder, header, netlist, vdd)
    if scales:
        print("pump code scales: " + ", ".join(f"{code}: {scale:.3f}" for code, scale in scales.items()), flush=True)
    passives = filter_values(netlist, header)
    window = (pump_vctrl >= 0.15 - 1e-9) & (pump_vctrl <= vdd - 0.15 + 1e-9)
    worst_leak = float(leakage[window][np.argmax(np.abs(leakage[window]))])
    print(f"pump at {vdd / 2:.3f} V: up {1e6 * np.interp(vdd / 2, pump_vctrl, up):.2f} uA, "
          f"down {1e6 * np.interp(vdd / 2, pump_vctrl, dn):.2f} uA, worst parked leakage {1e9 * worst_leak:.3f} nA",
          flush=True)
    print(f"filter: R {passives['r']:.1f} Ohm, C1 {1e12 * passives['c1']:.2f} pF, C2 {1e12 * passives['c2']:.2f} pF",
          flush=True)

    # oscillator rows of the end bands, band 15 timed from band 0
    voltages = row_voltages(vdd, bias["vpreset"], bias["vpreset_high"])

    def end_rows():
        fast = measure_rings(folder, header, netlist, vdd, [(ROW_BANDS[0], vctrl) for vctrl in voltages],
                             "model_rows_fast", workers, [2.5 * SLOWEST_ROW] * len(voltages),
                             [FASTEST_RING] * len(voltages))
        slow = measure_rings(folder, header, netlist, vdd, [(ROW_BANDS[-1], vctrl) for vctrl in voltages],
                             "model_rows_slow", workers, [SLOW_SHARE * frequency for frequency in fast],
                             [SLOW_CEILING * frequency for frequency in fast])
        return fast + slow

    found = timer.run("oscillator rows", end_rows)
    bands = {band: (voltages, found[index * len(voltages):(index + 1) * len(voltages)])
             for index, band in enumerate(ROW_BANDS)}
    for band, (row_v, row_f) in bands.items():
        print(f"band {band:2d}: " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(row_v, row_f)),
              flush=True)
    common = dict(corner=corner, vdd=vdd, f_ref=F_REF, pump_vctrl=pump_vctrl.tolist(), pump_up=up.tolist(),
                  pump_dn=dn.tolist(), leakage=worst_leak, t_rst=35e-12, delta_t=300e-12, w_lock=30e-12,
                  divider_delay=0.0, vpreset=bias["vpreset"], vpreset_high=bias["vpreset_high"],
                  pump_code=reference or 0, pump_codes=scales, **passives)
    provisional = LoopFit(bands=bands, **common)

    # local rows at the case lock points, centred again where a lock point falls off its row's middle
    table = provisional
    for round_index in range(LOCAL_ROUNDS):
        points = case_points(table, targets, bias["vpreset"])
        if round_index:
            points = [(band, vctrl) for band, vctrl in points
                      if not _centred(bands.get(band), vctrl)]
            if not points:
                break
        local = {}
        for band, vctrl in points:
            local.setdefault(band, []).append(vctrl)
        # Cases in one band share a row when their lock points lie within a quarter of its width.
        local = sorted((band, round(float(np.mean(values)), 3)) for band, values in local.items()
                       if max(values) - min(values) < LOCAL_STEP / 2)
        local += sorted((band, round(vctrl, 3)) for band, vctrl in points
                        if band not in dict(local))
        rings = [(band, vctrl + offset) for band, vctrl in local for offset in (-LOCAL_STEP, LOCAL_STEP)]
        expected = [float(table.frequency(band, vctrl)) for band, vctrl in rings]
        found = timer.run("oscillator at the cases", measure_rings, folder, header, netlist, vdd, rings,
                          f"model_local{round_index}_", workers, expected,
                          [FIT_CEILING * frequency for frequency in expected])
        for index, (band, vctrl) in enumerate(local):
            row = [vctrl - LOCAL_STEP, vctrl + LOCAL_STEP]
            measured = found[2 * index:2 * index + 2]
            predicted = [table.frequency(band, value) for value in row]
            print(f"band {band:2d}: local row at {vctrl:.3f} V, " + ", ".join(f"{f / 1e9:.4f}" for f in measured)
                  + " GHz (the fit before gave " + ", ".join(f"{f / 1e9:.4f}" for f in predicted) + ")", flush=True)
            old = set(zip(*bands[band])) if band in bands else set()
            merged = sorted(old | set(zip(row, measured)))
            bands[band] = ([v for v, _ in merged], [f for _, f in merged])
        table = LoopFit(bands=bands, **common)
    points = case_points(table, targets, bias["vpreset"])
    for band, vctrl in points:
        if not _centred(bands.get(band), vctrl, 2 * LOCAL_STEP):
            raise ModelError(f"the lock point {vctrl:.4f} V of band {band} lies outside its measured row")

    # detector and divider at the 6.0 GHz lock point
    band, vctrl = points[int(np.argmax(targets))]
    tvco = 1 / table.frequency(band, vctrl)
    def detector_and_divider():
        with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
            detector_job = pool.submit(detector_steps, folder, header, netlist, vdd, bias, band, vctrl, tvco)
            delay_job = pool.submit(divider_delay, folder, header, netlist, vdd, band, vctrl, DIVIDER_RATIO, 1 / tvco)
            return detector_job.result(), delay_job.result()

    detector, delay = timer.run("detector and divider", detector_and_divider)
    print(f"detector at band {band}, {vctrl:.4f} V: t_rst {1e12 * detector['t_rst']:.1f} ps, "
          f"Δt {1e12 * detector['delta_t']:.1f} ps, clip point {(detector['delta_t'] - detector['t_rst']) / tvco:.3f} "
          f"T_vco, W_lock {1e12 * detector['w_lock']:.1f} ps (sides "
          + ", ".join(f"{1e12 * side:.1f}" for side in detector["w_lock_sides"]) + ")", flush=True)
    print(f"divider delay {1e12 * delay:.1f} ps after the oscillator edge", flush=True)
    common.update(t_rst=detector["t_rst"], delta_t=detector["delta_t"], w_lock=detector["w_lock"],
                  divider_delay=delay, window_period=tvco)
    runs = {"oscillator": "loaded rings of bands 0 and 15 and at the case lock points",
            "pump": "DC sweeps of the tracking pump, up or down held on, and the parked pump set",
            "detector": "one detector transient at the 6.0 GHz lock point",
            "divider": f"divider at ratio {DIVIDER_RATIO} on the loaded oscillator at the 6.0 GHz lock point"}
    return LoopFit(bands=bands, runs=runs, **common), points
