#!/usr/bin/env python3
"""NIARA loop bench"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from niara import loop_measure, model, model_fit, spice  # noqa: E402
from niara.oscillator import (frequency_table, lock_point, oscillator_frequency, retune,  # noqa: E402
                              table_frequency, vco_frequency)
from niara.phase_measure import min_phase_pct  # noqa: E402
from niara import calibration  # noqa: E402

N = 24
F_REF = 250e6
F_TARGET = N * F_REF
T_REF = 1 / F_REF
PHASE_STEP = 50e-12
EDGE = 20e-12
SETTLE_LIMIT = 20e-12
START_ERROR_LIMIT = 0.1
WORKERS = int(os.environ.get("NIARA_LOOP_WORKERS", str(min(3, len(os.sched_getaffinity(0))))))

# settling run
# Its limit is set by the co-simulated logic, which meets "time reversal" from a 5 ps limit on.
SETTLE_CYCLES = 40
SETTLE_STEP = "3p"
# The XSPICE build keeps breakpoints as close as 1e-10 of the step limit, and a step set between two of
# them is too short for the FinFET Newton solve, which stops the run with "Timestep too small" and no
# retry guard restart. Merge breakpoints closer than 0.1 fs, far below any edge the runs read.
MIN_BREAK = "1e-16"
TABLE_OFFSETS = (-0.03, 0.03)

# lock run on the whole transistor deck
# 50 points a cycle of the 6.0 GHz ring, whose periods the count figures read
LOCK_STEP = "3.3p"
LOCK_INTEGRATION = ("trap", LOCK_STEP)
LOCK_CYCLES = 10
START_AFTER = 1.5e-9
START_READ = 3e-9
START_STOP = 5.5e-9
LOCK_PRELOAD = 14
STEP_CYCLE = 7
STEP = 20e-12
SIGN_TOLERANCE = 0.05e-12

# single transistor run of the whole settling, outside CI
FULL_CYCLES = 32
FULL_PRELOAD = 8

# settling run carried on past the hold peak, outside CI
LONG_CYCLES = 100
LONG_MINUTES = 150

# model rows: bandwidth cases over the frequency plan, spur fractions at NI = 20
MODEL_CASES = (("16 + 1/256", 16, 256), ("20 + 1/64", 20, 1024), ("23 + 255/256", 23, 65280), ("24", 24, 0))
JITTER_CASE = "20 + 1/64"
SPUR_NI = 20
SPUR_FRACTIONS = (("1/256", 256), ("1/128", 512), ("1/64", 1024), ("1/16", 4096), ("1/4", 16384), ("1/3", 21845),
                  ("1/2", 32768), ("1 - 1/256", 65280), ("16/65536", 16))
SPUR_SETTLE = 1024
SPUR_CYCLES = 8192
MODULATOR_CYCLES = 16384
HOLD_CYCLES = 200

# output resistance of a bench driver that holds a still input
STILL_SOURCE = "2k"

LEVELS = ("pfd", "vco", "mmd")
WRAPPER = ROOT / "benches" / "niara_logic_cosim.sv"


def environment():
    """Corner, supply and the files that signoff hands to a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"loop: {missing} is not set; run this bench through signoff") from None
    return folder, header, netlist, vdd, os.environ.get("SIGNOFF_CORNER", "tt")


def compile_logic(folder, name, sources, **parameters):
    """Compile the wrapper and niara_logic for d_cosim, with the run's parameters.

    ngspice lowercases the deck, sim_args included, so the deck names the image relative to the run
    folder, where ngspice runs; a full path with a capital letter would load nothing and leave the
    logic's outputs at zero.
    """
    if name != name.lower():
        raise spice.SimulationError(f"the logic image name {name} must be lower case")
    image = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "niara_logic_cosim"]
    command += [f"-Pniara_logic_cosim.{key}={value}" for key, value in parameters.items()]
    command += [str(WRAPPER)] + [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"the logic does not compile for {name}:\n{done.stdout}{done.stderr}")
    return image


def reference_source(edges, stop):
    """PWL reference whose rising edges cross mid-swing at the given times."""
    corners = [(0.0, "0")]
    for edge in edges:
        corners += [(edge - EDGE / 2, "0"), (edge + EDGE / 2, "{vdd}"),
                    (edge + T_REF / 2 - EDGE / 2, "{vdd}"), (edge + T_REF / 2 + EDGE / 2, "0")]
    # ngspice warns of a PWL whose times do not increase, so no corner lies at or past the stop time
    corners = [corner for corner in corners if corner[0] < stop]
    level = corners[-1][1]
    points = [f"{time:.6e} {value}" for time, value in corners] + [f"{stop:.6e} {level}"]
    return "vref ref_src 0 pwl(" + " ".join(points) + ")"


def reference_edges(first, cycles, step_cycle=None, step=0.0):
    """Reference edge times, shifted by step from edge step_cycle on."""
    edges = first + T_REF * np.arange(cycles + 1)
    if step_cycle is not None:
        edges[step_cycle:] += step
    return edges


# A latch on the divider input ends a run 20 ps after the divider's first rising edge. It starts low
# whatever the divider's rest level, so a divider that rests high is not read as an edge.
FIRST_EDGE_LATCH = """afirst_in [div_clk] [d_first_in] clock_adc
afirst_one d_first_one first_one
afirst d_first_one d_first_in null null d_first null first_latch
afirst_out [d_first] [first] first_dac
.model first_one d_pullup
.model first_latch d_dff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=20p fall_delay=1p)
.model first_dac dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)"""


def first_edge_stop(after):
    return f"stop when v(first) > 0.5 when time > {after:.6e}"


def deck(header, netlist, band, vctrl, rest, stop, data, image, edges, behavioural=None, first_edge=None):
    """The loop deck: the analog top in transistors, or its core around a behavioural oscillator and
    divider, with the logic through d_cosim and bench drivers and loads.

    With first_edge, the run ends at the first rising divider edge after that time, or at stop."""
    title = "NIARA settling run" if behavioural else "NIARA loop on transistors"
    lines = [f"{title} at N = {N}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / (level + '.sp')}" for level in LEVELS]
    lines.append(f".include {ROOT / 'spice' / 'niara_analog.sp'}")

    # bench driver between the logic and the IP
    lines += [
        ".subckt bench_driver a y vdd vss",
        "Nbp1 m a vdd vdd pmos_lvt nfin=2 l=21n",
        "Nbn1 m a vss vss nmos_lvt nfin=2 l=21n",
        "Nbp2 y m vdd vdd pmos_lvt nfin=4 l=21n",
        "Nbn2 y m vss vss nmos_lvt nfin=4 l=21n",
        "Cm m vss {cwire}",
        "Cy y vss {cwire}",
        ".ends bench_driver",
    ]

    # supplies: the IP alone on vdd_ip
    lines += ["vip vdd_ip 0 {vdd}", "vbench vdd_b 0 {vdd}"]

    # reference through a source impedance and a receiver
    lines += [reference_source(edges, stop), "rref ref_src ref_in 200", "cref ref_in 0 1f",
              "cwire_ref ref_in 0 {cwire}", "xref_rx ref_in ref vdd_b 0 bench_driver"]

    # logic
    outputs = ["d_r4", "d_r3", "d_r2", "d_r1", "d_r0", "d_b3", "d_b2", "d_b1", "d_b0", "d_preset", "d_acq",
               "d_trk", "d_clken", "d_biaspd", "d_lock", "d_lor", "d_calfail", "d_model", "d_c3", "d_c2", "d_c1",
               "d_c0", "d_high"]
    edge_pin = "d_vco" if behavioural else "d_div"
    lines += [
        "aclocks [ref] [d_ref] clock_adc",
        "aflags [clip near] [d_clip d_near] data_adc",
        f"alogic [d_ref {edge_pin} d_clip d_near] [{' '.join(outputs)}] null niara_logic",
        "aout [d_r4 d_r3 d_r2 d_r1 d_r0 d_acq d_trk d_lock d_clken d_preset d_biaspd d_lor] "
        "[r4 r3 r2 r1 r0 acq_a trk_a lock clken_a preset_l biaspd_l lor] logic_dac",
        f".model niara_logic d_cosim simulation=\"ivlng\" sim_args=[\"{Path(image).name}\"] delay=1p",
        ".model clock_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model data_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)",
        ".model logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)",
    ]
    if behavioural:
        voltages, frequencies = behavioural["table"]
        lines += [
            "aosc vctrl d_vco oscillator",
            ".model oscillator d_osc(cntl_array=[" + " ".join(f"{value:.6f}" for value in voltages) + "] "
            "freq_array=[" + " ".join(f"{value:.6e}" for value in frequencies) + "] "
            "duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
            "adivider [d_model] [model_a] logic_dac",
            "xdrive_div model_a div_clk vdd_b 0 bench_driver",
        ]
    else:
        lines.append("adivider [div_clk] [d_div] clock_adc")
    # The core has no divider or output gate, so the settling run drives only the pumps.
    drives = [("acq_a", "acq_en"), ("trk_a", "trk_en")]
    if not behavioural:
        drives.append(("clken_a", "clk_en"))
    for source, port in drives:
        lines.append(f"xdrive_{port} {source} {port} vdd_b 0 bench_driver")

    # Inputs that hold still after the logic's boot see a copy of their level through a driver's
    # output resistance, in place of the two-inverter driver, which only cost simulator time.
    still = [(f"q{bit}_a", f"q{bit}") for bit in range(4)]
    if not behavioural:
        still += [(f"r{bit}", f"p{bit}") for bit in range(5)]

    # pump code from the logic, which the bench boots with the calibration's code forced
    lines.append("acode [d_c3 d_c2 d_c1 d_c0] [q3_a q2_a q1_a q0_a] logic_dac")

    # band code, preset and bias power-down held by the bench, the logic's own outputs only watched
    for bit in range(4):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines.append(f"vband{bit} band{bit}_a 0 {level}")
        still.append((f"band{bit}_a", f"b{bit}"))
    lines += ["vpreset preset_a 0 0", "vpreset_high preset_high_a 0 0", "vpd pd_a 0 0"]
    still += [("preset_a", "preset"), ("preset_high_a", "preset_high"), ("pd_a", "pd")]
    for source, port in still:
        lines += [f"bhold_{port} {port}_held 0 v=v({source})", f"rhold_{port} {port}_held {port} {STILL_SOURCE}",
                  f"cwire_{port} {port} 0 {{cwire}}"]

    # the IP, its output load and the logic's input loads
    if behavioural:
        prefix = "xcore."
        lines.append("xcore ref div_clk b0 b1 b2 b3 acq_en trk_en preset preset_high pd q0 q1 q2 q3 clip near vctrl "
                     "vbn_ring vdd_ip 0 niara_core")
    else:
        prefix = "xip.xcore."
        lines.append("xip ref p0 p1 p2 p3 p4 b0 b1 b2 b3 acq_en trk_en clk_en preset preset_high pd q0 q1 q2 q3 "
                     "div_clk clip near clk_out vctrl vdd_ip 0 niara_analog")
        lines.append("cload clk_out 0 20f")
    lines += ["cdiv_in div_clk 0 1f", "cflag_in clip 0 0.5f", "cnear_in near 0 0.5f"]

    # start at the locked control voltage
    lines.append(f".ic v(vctrl)={vctrl:.6f} v({prefix}xlf.c1)={vctrl:.6f}")
    if not behavioural:
        lines.append(".ic v(xip.vco_p)=0 v(xip.vco_n)={vdd}")
    for node, value in sorted(rest.items()):
        if node == "xlf.c1":
            continue
        if node.startswith("xmmd."):
            if not behavioural:
                lines.append(f".ic v(xip.{node})={value:.6f}")
        elif node == "vbn_ring":
            lines.append(f".ic v({'' if behavioural else 'xip.'}vbn_ring)={value:.6f}")
        else:
            lines.append(f".ic v({prefix}{node})={value:.6f}")

    probes = "v(ref) v(div_clk) v(vctrl) v(acq_en) v(trk_en) v(lock) v(preset_l) v(biaspd_l) v(lor)"
    if not behavioural:
        probes += " v(xip.vco_p) v(clk_out) i(vip)"

    control = []
    if first_edge is not None:
        lines.append(FIRST_EDGE_LATCH)
        control.append(first_edge_stop(first_edge))
    lines += [
        f".option method={LOCK_INTEGRATION[0]} minbreak={MIN_BREAK}",
        f".tran 1p {stop:.6e} 0 {behavioural['step'] if behavioural else LOCK_INTEGRATION[1]}",
        ".control",
        *control,
        "run",
        "rusage traniter trantime tranpoints",
        f"wrdata {data} {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


COLUMNS = ("ref", "div", "vctrl", "acq_en", "trk_en", "lock", "preset", "bias_pd", "lor")
TRANSISTOR_COLUMNS = COLUMNS + ("vco", "clk_out", "i_vdd")


def simulate(folder, name, text, columns, minutes=None, first_edge=False):
    """Run one deck and return its waveforms, log, wall time and time points."""
    start = time.monotonic()
    log = spice.run(text, folder, name, minutes, rows=not first_edge)
    seconds = time.monotonic() - start
    # A run ended by its stop condition prints no count of data rows.
    if first_edge and not re.search(r"condition met: stop|No\. of Data Rows\s*:\s*[1-9]", log):
        raise spice.SimulationError(f"{name} neither met its stop condition nor finished")
    waves = spice.read_wrdata(Path(folder) / f"{name}.txt", columns)
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    return waves, log, seconds, int(points[1]) if points else len(waves["time"])


def boot_state(log, band):
    """The logic's state when its boot clock stopped, from the wrapper's message in the log."""
    match = re.search(r"boot done at (\d+) ps, acq_en (\S) trk_en (\S) band (\d+) ratio (\d+)", log)
    if not match:
        raise spice.SimulationError("the logic printed no boot message")
    if "refused" in log:
        raise spice.SimulationError("the logic refused a register write")
    boot = {"ps": int(match[1]), "acq_en": match[2], "trk_en": match[3], "band": int(match[4]),
            "ratio": int(match[5])}
    if boot["band"] != band or boot["ratio"] != N:
        raise spice.SimulationError(f"the logic booted with band {boot['band']} and ratio {boot['ratio']}, "
                                    f"not {band} and {N}")
    return boot


REST = """NIARA blocks at rest, {part}
.include {header}
.include {netlist}
.include {root}/spice/pfd.sp
.include {root}/spice/mmd.sp
vip vdd 0 {{vdd}}
vctl vctrl 0 {vctrl:.6f}
vlow low 0 0
vhigh high 0 {{vdd}}
{body}
.control
{analysis}
.endc
.end
"""

OPERATING_POINT = "op\nprint all"

# The PFD has no operating point at ff, so it settles from zero with its bias held instead. The step
# limit is given, because with a start time ngspice limits the step to a fiftieth of the saved span.
SETTLE = "set filetype=ascii\ntran 1p 4n 3.99n 2p uic\nwrite {raw}"

# The divider's dynamic nodes need a shunt to ground to converge, which the pumps do not want.
REST_PARTS = (
    ("bias, pumps and filter",
     "xbias low low vbn vbp vpreset vdd 0 bias\n"
     "xring_bias vbp vbn_ring vdd 0 ring_bias\n"
     "xdac {code} vbp vbn_cp vdd 0 pump_dac\n"
     "xcp_trk low low {enable} vbn_cp vbp vctrl vdd 0 chargepump\n"
     "xcp_acq low low {enable} vbn_cp vbp vctrl vdd 0 chargepump_acq\n"
     "xlf vctrl low vpreset vdd 0 loop_filter\n"),
    ("divider",
     ".option rshunt=1e9\n"
     "xmmd low {ratio} div_clk vdd 0 mmd\n"),
)
# An edge on both inputs at once takes the PFD through its reset. The divider input then rests at the
# level the loop starts with, because a level that differs at time zero reads as a divider edge.
PFD_PART = ("vring vbn_ring 0 {vbn_ring:.6f}\nvref_in ref_in 0 pulse(0 {{vdd}} 2n 20p 20p 0.5n 10n)\n"
            "vfb_in fb_in 0 {fb}\n"
            "xpfd ref_in fb_in vctrl vbn_ring {bands} up dn up_trk dn_trk clip near vdd 0 pfd\n")
FB_LOW = "pulse(0 {vdd} 2n 20p 20p 0.5n 10n)"
FB_HIGH = "pwl(0 0 2n 0 2.02n {vdd})"
INNER = {"vbn", "vbp", "vpreset", "vbn_ring", "vbn_cp", "up", "dn", "up_trk", "dn_trk"}


def kept(name):
    return "#" not in name and (name.startswith("x") or name in INNER)


PRESET_LEVEL = """NIARA preset level, preset_high {state}
.include {header}
.include {netlist}
vip vdd 0 {{vdd}}
vhigh high 0 {level}
xbias 0 high vbn vbp vpreset vdd 0 bias
.control
op
print v(vpreset)
.endc
.end
"""


def calibration_code(folder, header, netlist, vdd, band):
    """The pump code that the logic's calibration chooses in the lock band at this corner.

    The oscillator runs at both preset levels, and niara.calibration turns the two frequencies into
    the counts and the code, as the logic does. The hardware counts may differ by one edge each."""
    levels = []
    for state, level in (("low", "0"), ("high", "{vdd}")):
        log = spice.run_op(PRESET_LEVEL.format(state=state, level=level, header=header, netlist=netlist), folder,
                           f"preset_{state}")
        match = re.search(r"(?im)^\s*v\(vpreset\)\s*=\s*([-+0-9.eE]+)\s*$", log)
        if not match:
            raise spice.SimulationError(f"the preset level with preset_high {state} printed no v(vpreset)")
        levels.append(float(match[1]))
    frequencies = [oscillator_frequency(folder, header, netlist, vdd, band, level, f"calibration_{state}")
                   for level, state in zip(levels, ("low", "high"))]
    code = calibration.code_for(frequencies[0], frequencies[1], N)
    low, high = (calibration.count(frequency, N) for frequency in frequencies)
    print(f"calibration: band {band}, vpreset {levels[0]:.4f} V at {frequencies[0] / 1e9:.5f} GHz, "
          f"vpreset_high {levels[1]:.4f} V at {frequencies[1] / 1e9:.5f} GHz, counts {low} and {high}, "
          f"pump_code {code}", flush=True)
    return code


def rest_points(folder, header, netlist, band, vctrl, variants, workers=1, code=calibration.REFERENCE_CODE):
    """Node voltages of every block but the ring and the output stage, at rest, as .ic values.

    variants holds (pumps_on, model_divider) pairs, and one dict of values is returned for each.
    The whole loop has no operating point that ngspice finds, so the loop's own operating point
    is solved with these nodes held, and they are released at the start of the transient. The
    closed runs take the pumps enabled, because the logic turns them on 56 ps into the run.
    A deck that two variants share (the divider, the PFD when the divider rests low) is solved once.
    """
    bands = " ".join("high" if (band >> bit) & 1 else "low" for bit in range(4))
    ratio = " ".join("high" if (N >> bit) & 1 else "low" for bit in range(5))
    code_bits = " ".join("high" if (code >> bit) & 1 else "low" for bit in range(4))
    tags = [("rest_on" if pumps_on else "rest") + ("_model" if model_divider else "")
            for pumps_on, model_divider in variants]

    def solve_all(decks, solve):
        names = {}
        for text, name in decks:
            names.setdefault(text, name)
        with ThreadPoolExecutor(max_workers=max(1, min(workers, len(names)))) as pool:
            solved = dict(zip(names, pool.map(lambda item: solve(*item), names.items())))
        return [solved[text] for text, _ in decks]

    def operating_point(text, name):
        log = spice.run_op(text, folder, name)
        found = {}
        for line in log.splitlines():
            match = re.match(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match and (kept(match[1]) or match[1] == "div_clk"):
                found[match[1]] = float(match[2])
        if not found:
            raise spice.SimulationError(f"the operating point of {name} printed no node")
        return found

    # The deck names its raw file only when it runs, so that shared decks match.
    def pfd_settle(text, name):
        spice.run(text.replace("{raw}", f"{name}.raw"), folder, name)
        settled = {key: value for key, value in spice.read_raw_last(Path(folder) / f"{name}.raw").items()
                   if kept(key) and key != "vbn_ring"}
        if not any(key.startswith("xpfd.") for key in settled):
            raise spice.SimulationError("the settled PFD wrote no node")
        return settled

    # solve each block's operating point
    decks = []
    for (pumps_on, _), tag in zip(variants, tags):
        for index, (part, body) in enumerate(REST_PARTS):
            text = REST.format(part=part, header=header, netlist=netlist, root=ROOT, vctrl=vctrl,
                               body=body.format(ratio=ratio, enable="high" if pumps_on else "low", code=code_bits),
                               analysis=OPERATING_POINT)
            decks.append((text, f"{tag}{index}"))
    found = solve_all(decks, operating_point)
    results = []
    for index in range(len(variants)):
        values = {}
        for part in found[index * len(REST_PARTS):(index + 1) * len(REST_PARTS)]:
            values.update(part)
        results.append(values)

    # settle the PFD at the bias just found, its divider input at the divider's own rest level
    decks = []
    for (_, model_divider), tag, values in zip(variants, tags, results):
        divider_high = values.pop("div_clk", 0.0) > values["vpreset"]
        fb = FB_HIGH if divider_high and not model_divider else FB_LOW
        name = f"{tag}_pfd"
        text = REST.format(part="pfd", header=header, netlist=netlist, root=ROOT, vctrl=vctrl,
                           body=PFD_PART.format(vbn_ring=values["vbn_ring"], bands=bands, fb=fb),
                           analysis=SETTLE)
        decks.append((text, name))
    settled = solve_all(decks, pfd_settle)
    for values, part in zip(results, settled):
        values.update(part)
    return results


def divider_run(folder, header, netlist, vdd, band, vctrl):
    """Delay of the transistor divider at ratio N on the loaded oscillator at the lock point."""
    return model_fit.divider_delay(folder, header, netlist, vdd, band, vctrl, N, F_TARGET, name="divider")


def power_mw(waves, vdd, window):
    inside = (waves["time"] >= window[0]) & (waves["time"] <= window[1])
    return -1e3 * vdd * np.trapezoid(waves["i_vdd"][inside], waves["time"][inside]) / (window[1] - window[0])


def watched_low(waves, vdd, after, names):
    """Fail if a logic output that the bench holds low for the IP rose in the logic after boot."""
    late = waves["time"] > after
    for name in names:
        if np.any(waves[name][late] > vdd / 2):
            raise spice.SimulationError(f"the logic raised {name} during the run")


def settling_run(folder, header, netlist, vdd, band, vctrl, rest, rest_on, table, delay, sources,
                 code=calibration.REFERENCE_CODE, cycles=SETTLE_CYCLES, name="settle", minutes=None):
    """Behavioural oscillator and divider around the transistor core: flag and settle cycles."""
    fit = {"table": table, "step": SETTLE_STEP}
    start = table_frequency(table, vctrl)
    start_error = 100 * (start / F_TARGET - 1)
    print(f"settling run: start {start / 1e9:.5f} GHz from the fitted table, {start_error:+.4f} %", flush=True)
    if abs(start_error) > START_ERROR_LIMIT:
        raise SystemExit(f"loop: the settling run starts {start_error:.3f} % off 6.0 GHz, over {START_ERROR_LIMIT} %")
    delay_ps = int(round(1e12 * delay))

    # find the first divider edge at the PFD with the logic left off
    image = compile_logic(folder, "logic_settle_probe", sources, NI=N, MANUAL_BAND=band, ENABLE=0,
                          MODEL_DIVIDER=1, DIVIDER_DELAY=delay_ps, PUMP_CODE=code)
    probe = 1.0e-9
    stop = probe + 2 * N / F_TARGET
    waves, log, seconds, points = simulate(folder, "settle_probe", deck(
        header, netlist, band, vctrl, rest_on, stop, "settle_probe.txt", image, [probe], behavioural=fit,
        first_edge=probe + 0.1e-9), COLUMNS, first_edge=True)
    divider = loop_measure.crossings(waves["time"], waves["div"], vdd / 2)
    reference = loop_measure.crossings(waves["time"], waves["ref"], vdd / 2)
    if divider.size == 0 or reference.size == 0:
        raise spice.SimulationError("the settling probe shows no divider or reference edge")
    path = reference[0] - probe
    print(f"settling probe: reference path {1e12 * path:.1f} ps, first divider edge {1e9 * divider[0]:.4f} ns "
          f"({points} points in {seconds:.0f} s)", flush=True)

    # close the loop with the reference 50 ps ahead of the divider at the PFD
    first = divider[0] - PHASE_STEP - path
    stop = first + (cycles + 0.5) * T_REF
    image = compile_logic(folder, "logic_settle", sources, NI=N, MANUAL_BAND=band, ENABLE=1, MODEL_DIVIDER=1,
                          DIVIDER_DELAY=delay_ps, PUMP_CODE=code)
    waves, log, seconds, points = simulate(folder, name, deck(
        header, netlist, band, vctrl, rest_on, stop, f"{name}.txt", image, reference_edges(first, cycles),
        behavioural=fit), COLUMNS, minutes)
    boot = boot_state(log, band)
    return {"waves": waves, "seconds": seconds, "points": points, "boot": boot, "start_error": start_error,
            "step": fit["step"]}


def lock_run(folder, header, netlist, vdd, band, vctrl, slope, sources, workers, rest=None, rest_on=None,
             cycles=LOCK_CYCLES,
             lead=0.0, preload=LOCK_PRELOAD, step_cycle=STEP_CYCLE, step=STEP, code=calibration.REFERENCE_CODE):
    """The whole transistor deck from the locked control voltage, the reference lead ahead of the divider.

    The lock run is ten cycles in lock through the pump switch with a small reference step. The full
    form is the old single run, 50 ps ahead and 32 cycles long.
    """
    start_image = compile_logic(folder, "logic_start", sources, NI=N, MANUAL_BAND=band, ENABLE=0, PUMP_CODE=code)

    # check the start frequency and time the first divider edge, with the pumps parked
    probe = 1.0e-9
    stop = START_STOP
    # The rest point moves little with a correction of a few millivolts, so it is solved once.
    if rest is None or rest_on is None:
        rest, rest_on = rest_points(folder, header, netlist, band, vctrl, ((False, False), (True, False)), workers,
                                    code=code)

    # retune the lock point with the deck's own integration
    try:
        vctrl = retune(folder, header, netlist, vdd, band, vctrl, slope, LOCK_INTEGRATION, F_TARGET)
    except spice.SimulationError as error:
        print(f"start point: kept at {vctrl:.5f} V, the retune failed ({error})", flush=True)

    # The start run ends at the first divider edge after START_READ, the frequency read from START_AFTER.
    for attempt in range(3):
        waves, log, seconds, points = simulate(folder, "loop_start",
                                               deck(header, netlist, band, vctrl, rest, stop, "loop_start.txt",
                                                    start_image, [probe], first_edge=START_READ),
                                               TRANSISTOR_COLUMNS, first_edge=True)
        start_frequency = vco_frequency(waves, vdd, after=START_AFTER)
        start_error = 100 * (start_frequency / F_TARGET - 1)
        print(f"start run at vctrl {vctrl:.5f} V: {start_frequency / 1e9:.5f} GHz, {start_error:+.4f} % "
              f"({points} points in {seconds:.0f} s)", flush=True)
        if abs(start_error) < START_ERROR_LIMIT / 2:
            break
        vctrl -= start_error / 100 * F_TARGET / slope
    divider = loop_measure.crossings(waves["time"], waves["div"], vdd / 2)
    reference = loop_measure.crossings(waves["time"], waves["ref"], vdd / 2)
    if divider.size == 0 or reference.size == 0:
        raise spice.SimulationError("the start run shows no divider or reference edge")
    path = reference[0] - probe
    print(f"lock run: reference path {1e12 * path:.1f} ps, first divider edge at {1e9 * divider[0]:.4f} ns",
          flush=True)
    if abs(start_error) > START_ERROR_LIMIT:
        raise SystemExit(f"loop: the lock run starts {start_error:.3f} % off 6.0 GHz, over {START_ERROR_LIMIT} %")

    # close the loop with the reference lead ahead, and delay it by a small step later on
    first = divider[0]
    while first - lead - path < 0.3e-9:
        first += N / start_frequency
    first -= lead + path
    stop = first + (cycles - 0.5) * T_REF
    image = compile_logic(folder, "logic_lock", sources, NI=N, MANUAL_BAND=band, ENABLE=1, LOCK_PRELOAD=preload,
                          PUMP_CODE=code)
    edges = reference_edges(first, cycles, step_cycle, step)
    waves, log, seconds, points = simulate(folder, "loop", deck(header, netlist, band, vctrl, rest_on, stop, "loop.txt",
                                                                image, edges), TRANSISTOR_COLUMNS)
    boot = boot_state(log, band)
    return {"waves": waves, "seconds": seconds, "points": points, "boot": boot, "start_error": start_error,
            "vctrl": vctrl}


def main():
    parser = argparse.ArgumentParser(description="NIARA loop bench")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic's sources")
    parser.add_argument("--full", action="store_true", default=os.environ.get("NIARA_LOOP_FORM") == "full",
                        help="the single 32-cycle transistor run in place of the two runs")
    parser.add_argument("--long", action="store_true", default=os.environ.get("NIARA_LOOP_FORM") == "long",
                        help=f"the settling run alone over {LONG_CYCLES} cycles, with its hold and the model's")
    parser.add_argument("--model", action="store_true", help="the model rows alone: block fit, then the model")
    parser.add_argument("--compare-full", type=Path, metavar="RUN",
                        help="compare the model with a kept full transistor run's folder, outside signoff")
    parser.add_argument("--fit", type=Path, help="model bench fit (model_fit.json) of the same corner and leaves")
    parser.add_argument("--table", type=Path, help="loop bench log of the same corner, for the lock band's table")
    arguments = parser.parse_args()
    if arguments.compare_full:
        compare_full(arguments.compare_full, arguments.fit, arguments.table)
        return
    folder, header, netlist, vdd, corner = environment()
    if arguments.model:
        model_bench(folder, header, netlist, vdd, corner)
        return
    sources = sorted(arguments.rtl.glob("*.sv"))
    if arguments.full:
        form = "single full transistor run"
    elif arguments.long:
        form = f"settling run alone over {LONG_CYCLES} cycles"
    else:
        form = "settling run and lock run"
    print(f"loop bench at {corner}, {vdd} V, {form}", flush=True)
    began = time.monotonic()

    # find the locked control voltage at this corner
    searched = {}
    band, vctrl, slope = lock_point(folder, header, netlist, vdd, workers=WORKERS, found=searched)
    print(f"lock_band = {band}")
    print(f"lock_vctrl = {vctrl:.5f}")

    if arguments.full:
        code = calibration_code(folder, header, netlist, vdd, band)
        print(f"pump_code = {code}")
        full = lock_run(folder, header, netlist, vdd, band, vctrl, slope, sources, WORKERS, cycles=FULL_CYCLES,
                        lead=PHASE_STEP, preload=FULL_PRELOAD, step_cycle=None, step=0.0, code=code)
        report_full(full, vdd)
        print(spice.restarts_line())
        print(spice.cpu_line())
        print(f"bench_minutes = {(time.monotonic() - began) / 60:.1f}")
        return

    if arguments.long:
        code, table, delay, (rest_model,), blocks = settling_setup(folder, header, netlist, vdd, band, vctrl, searched,
                                                                    ((True, True),))
        settled = settling_run(folder, header, netlist, vdd, band, vctrl, None, rest_model, table, delay, sources,
                               code, cycles=LONG_CYCLES, name="settle_long", minutes=LONG_MINUTES)
        fit = model.LoopFit(corner=corner, vdd=vdd, f_ref=F_REF, bands={band: table}, divider_delay=delay, **blocks)
        report_long(settled, fit, band, vctrl, vdd, code)
        print(spice.restarts_line())
        print(spice.cpu_line())
        print(f"bench_minutes = {(time.monotonic() - began) / 60:.1f}")
        return

    code, table, delay, (rest, rest_on, rest_model), blocks = settling_setup(
        folder, header, netlist, vdd, band, vctrl, searched, ((False, False), (True, False), (True, True)))

    # run the settling run and the lock run side by side
    with ThreadPoolExecutor(max_workers=1) as pool:
        settle_job = pool.submit(settling_run, folder, header, netlist, vdd, band, vctrl, rest, rest_model, table,
                                 delay, sources, code)
        locked = lock_run(folder, header, netlist, vdd, band, vctrl, slope, sources, 1, rest=rest, rest_on=rest_on,
                          code=code)
        settled = settle_job.result()
    report(settled, locked, vdd)
    fit = model.LoopFit(corner=corner, vdd=vdd, f_ref=F_REF, bands={band: table}, divider_delay=delay, **blocks)
    compare(settled, fit, band, vctrl, vdd, code=code)
    print(spice.restarts_line())
    print(spice.cpu_line())
    print(f"bench_minutes = {(time.monotonic() - began) / 60:.1f}")


def settling_setup(folder, header, netlist, vdd, band, vctrl, searched, variants):
    """Pump code, oscillator table, divider delay, rest points and model blocks for the settling run."""
    # fit the behavioural oscillator and divider at this corner, the lock point's own run in the table
    low, high = 0.15, vdd - 0.15
    table_points = {round(vctrl, 6): searched[(band, vctrl)]}
    voltages = sorted(set(round(float(np.clip(vctrl + offset, low, high)), 6) for offset in TABLE_OFFSETS)
                      - set(table_points))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        code_job = pool.submit(calibration_code, folder, header, netlist, vdd, band)
        table_jobs = [pool.submit(oscillator_frequency, folder, header, netlist, vdd, band, value, f"osc_table{index}")
                      for index, value in enumerate(voltages)]
        delay_job = pool.submit(divider_run, folder, header, netlist, vdd, band, vctrl)
        blocks_job = pool.submit(model_blocks, folder, header, netlist, vdd, band, vctrl)
        code = code_job.result()
        print(f"pump_code = {code}")
        rest_job = pool.submit(rest_points, folder, header, netlist, band, vctrl,
                               variants, code=code)
        table_points.update(zip(voltages, (job.result() for job in table_jobs)))
        delay = delay_job.result()
        rests = rest_job.result()
        blocks = blocks_job.result()
    voltages = sorted(table_points)
    frequencies = [table_points[value] for value in voltages]
    for value, frequency in zip(voltages, frequencies):
        print(f"band {band}: table point {value:.4f} V, {frequency / 1e9:.5f} GHz", flush=True)
    table = frequency_table(voltages, frequencies)
    print(f"divider delay {1e12 * delay:.1f} ps after the oscillator edge", flush=True)
    return code, table, delay, rests, blocks


def model_blocks(folder, header, netlist, vdd, band, vctrl):
    """Pump, filter, bias and detector figures for the model at the lock point."""
    bias = model_fit.bias_point(folder, header, netlist)
    pump_vctrl, up, dn, leakage, reference, scales = model_fit.pump_currents(folder, header, netlist, vdd)
    detector = model_fit.detector_steps(folder, header, netlist, vdd, bias, band, vctrl, 1 / F_TARGET)
    print(f"model blocks: t_rst {1e12 * detector['t_rst']:.1f} ps, Δt {1e12 * detector['delta_t']:.1f} ps, "
          f"W_lock {1e12 * detector['w_lock']:.1f} ps, pump up {1e6 * np.interp(vctrl, pump_vctrl, up):.2f} uA, "
          f"down {1e6 * np.interp(vctrl, pump_vctrl, dn):.2f} uA at the lock point", flush=True)
    return dict(pump_vctrl=pump_vctrl.tolist(), pump_up=up.tolist(), pump_dn=dn.tolist(),
                leakage=float(np.interp(vctrl, pump_vctrl, leakage)), t_rst=detector["t_rst"],
                delta_t=detector["delta_t"], w_lock=detector["w_lock"], window_period=1 / F_TARGET,
                vpreset=bias["vpreset"], vpreset_high=bias["vpreset_high"], pump_code=reference or 0,
                pump_codes=scales, **model_fit.filter_values(netlist, header))


def compare(settled, fit, band, vctrl, vdd, cycles=SETTLE_CYCLES, name="settling run", code=None):
    """The model on the settling run's case, and the agreement of the two phase errors."""
    waves = settled["waves"]
    t = waves["time"]
    reference = loop_measure.crossings(t, waves["ref"], vdd / 2)
    divider = loop_measure.crossings(t, waves["div"], vdd / 2)
    errors = loop_measure.phase_errors(reference, divider)[:cycles]
    acq_fall = loop_measure.crossings(t, waves["acq_en"], vdd / 2, rising=False)
    acq_until = acq_fall[0] - reference[0] if acq_fall.size else None
    run = model.cycles(fit, band, vctrl, errors.size, N, dither=False, acq=True, trk=True, start_error=errors[0],
                       acq_until=acq_until, code=code if fit.pump_codes else None)
    agreement = model.agreement_pct(run["errors"], errors, PHASE_STEP)
    print("model phase error by cycle (ps): " + " ".join(f"{1e12 * error:.1f}" for error in run["errors"]))
    print(f"agreement_pct = {agreement:.2f}")
    print(f"  largest difference over {errors.size} cycles between the model (fit of this run: table, pump, "
          f"detector, divider, filter) and the {name}, in percent of {1e12 * PHASE_STEP:.0f} ps")
    return run["errors"]


def compare_full(run, fit_path, table_log):
    """The model against a full transistor run that was kept, with the lock band's table from a loop bench log."""
    if fit_path is None or table_log is None:
        raise SystemExit("loop: --compare-full needs --fit and --table")
    data = json.loads(Path(fit_path).read_text())
    points = re.findall(r"band (\d+): table point ([0-9.]+) V, ([0-9.]+) GHz", Path(table_log).read_text())
    found = re.search(r"lock_band = (\d+)\s+lock_vctrl = ([0-9.]+)", Path(table_log).read_text())
    log = (Path(run) / "command.log").read_text()
    if not points or not found or "full run phase error" not in log:
        raise SystemExit("loop: the table log or the full run's log lacks its lines")
    band, vctrl = int(found[1]), float(found[2])
    data["bands"][str(band)] = [[float(v) for _, v, _ in points], [1e9 * float(f) for _, _, f in points]]
    fit = model.LoopFit.from_json(json.dumps(data))
    vdd = fit.vdd
    waves = spice.read_wrdata(Path(run) / "loop.txt", TRANSISTOR_COLUMNS)
    print(f"full run {run} against the fit {fit_path} with band {band} from {table_log}")
    compare({"waves": waves}, fit, band, vctrl, vdd, cycles=FULL_CYCLES, name="full transistor run")


def report_full(full, vdd):
    waves = full["waves"]
    t = waves["time"]
    reference = loop_measure.crossings(t, waves["ref"], vdd / 2)
    divider = loop_measure.crossings(t, waves["div"], vdd / 2)
    errors = loop_measure.phase_errors(reference, divider)[:FULL_CYCLES]
    print(f"full run: boot done at {full['boot']['ps']} ps with acq_en {full['boot']['acq_en']}, "
          f"{full['points']} points in {full['seconds']:.0f} s, {1e3 * full['seconds'] / full['points']:.2f} ms a point",
          flush=True)
    print("full run phase error by cycle (ps): " + " ".join(f"{1e12 * error:.1f}" for error in errors))
    watched_low(waves, vdd, 0.5e-9, ("preset", "bias_pd", "lor"))
    settle = loop_measure.settle_cycles(errors, SETTLE_LIMIT)
    lock_rise = loop_measure.crossings(t, waves["lock"], vdd / 2)
    flag = loop_measure.flag_cycles(reference, lock_rise[0] if lock_rise.size else None)
    acq_fall = loop_measure.crossings(t, waves["acq_en"], vdd / 2, rising=False)
    if settle is None:
        raise SystemExit("loop: the phase error never settled below 20 ps")
    if flag is None:
        raise SystemExit("loop: the lock flag never rose")
    if acq_fall.size == 0 or acq_fall[-1] > t[-1] - 2 * T_REF:
        raise SystemExit("loop: acq_en did not fall inside the run")
    switch = acq_fall[-1]
    window = (switch - 3 * T_REF, min(switch + 3 * T_REF, t[-1]))
    phase = min_phase_pct(t, waves["clk_out"], vdd / 2, 1 / F_TARGET, windows=[window])
    print("figure, run: every figure from the single full transistor run")
    print(f"start_error_pct = {full['start_error']:.4f}")
    print(f"flag_cycles = {flag}")
    print(f"settle_cycles = {settle}")
    print(f"power_mw = {power_mw(waves, vdd, (t[-1] - 4 * T_REF, t[-1])):.4f}")
    print(f"min_phase_pct = {phase:.3f}")
    print(f"acq_fall_ns = {1e9 * switch:.3f}")
    print(f"start_vctrl = {full['vctrl']:.5f}")
    print(f"full_ms_per_point = {1e3 * full['seconds'] / full['points']:.3f}")
    print(f"full_points = {full['points']}")


def report_long(settled, fit, band, vctrl, vdd, code):
    """The long settling run's phase error, its hold against the model's on the same case, and the agreement."""
    waves = settled["waves"]
    t = waves["time"]
    reference = loop_measure.crossings(t, waves["ref"], vdd / 2)
    divider = loop_measure.crossings(t, waves["div"], vdd / 2)
    errors = loop_measure.phase_errors(reference, divider)[:LONG_CYCLES]
    print(f"long settling run: boot done at {settled['boot']['ps']} ps with acq_en {settled['boot']['acq_en']}, "
          f"{settled['points']} points in {settled['seconds']:.0f} s, "
          f"{1e3 * settled['seconds'] / settled['points']:.2f} ms a point", flush=True)
    print("long settling run phase error by cycle (ps): " + " ".join(f"{1e12 * error:.1f}" for error in errors))
    if errors.size < LONG_CYCLES:
        raise SystemExit(f"loop: the long settling run gives {errors.size} cycles of phase error, not {LONG_CYCLES}")
    watched_low(waves, vdd, 0.5e-9, ("preset", "bias_pd", "lor"))
    if settled["boot"]["acq_en"] != "1" or 1e-12 * settled["boot"]["ps"] >= reference[0]:
        raise SystemExit("loop: the long settling run did not start with the acquisition pump on")
    lock_rise = loop_measure.crossings(t, waves["lock"], vdd / 2)
    flag = loop_measure.flag_cycles(reference, lock_rise[0] if lock_rise.size else None)
    acq_fall = loop_measure.crossings(t, waves["acq_en"], vdd / 2, rising=False)
    if flag is None:
        raise SystemExit("loop: the lock flag never rose in the long settling run")
    if acq_fall.size == 0 or acq_fall[0] < lock_rise[0]:
        raise SystemExit("loop: acq_en did not fall after lock in the long settling run")
    acq_off = loop_measure.flag_cycles(reference, acq_fall[0])
    if np.any(lock_rise > acq_fall[0]) or acq_fall.size > 1:
        print(f"long settling run: lock rose {lock_rise.size} times and acq_en fell {acq_fall.size} times", flush=True)

    # the model on the same case, the acquisition pump off where the run's acq_en fell
    model_errors = compare(settled, fit, band, vctrl, vdd, cycles=LONG_CYCLES, name="long settling run", code=code)
    run_settle, run_hold, run_peak = hold_window(errors)
    model_settle, model_hold, model_peak = hold_window(model_errors)
    print("cycle, run and model phase error (ps), from the acquisition pump's switch:")
    for cycle in range(max(1, acq_off - 1), LONG_CYCLES + 1):
        print(f"  {cycle:3d}  {1e12 * errors[cycle - 1]:7.1f}  {1e12 * model_errors[cycle - 1]:7.1f}")

    print("figure, run")
    print(f"flag_cycles = {flag}")
    print(f"acq_off_cycle = {acq_off}")
    for name, settle, hold, peak in (("long", run_settle, run_hold, run_peak),
                                     ("long_model", model_settle, model_hold, model_peak)):
        if settle is None:
            print(f"{name}_hold_ps is not given: no settling within {SETTLE_CYCLES} cycles")
        else:
            print(f"{name}_settle_cycles = {settle}")
            print(f"{name}_hold_ps = {1e12 * hold:.2f}")
        print(f"{name}_hold_peak_cycle = {peak}")
    print(f"  largest 8-cycle mean |phase error| from the settle cycle to cycle {LONG_CYCLES}, settle cycle over the "
          f"first {SETTLE_CYCLES}; the model with the acquisition pump off at cycle {acq_off}")
    print(f"settle_start_error_pct = {settled['start_error']:.4f}")
    print(f"long_ms_per_point = {1e3 * settled['seconds'] / settled['points']:.3f}")
    print(f"long_points = {settled['points']}")


def report(settled, locked, vdd):
    # settling run: flag and settle cycles
    waves = settled["waves"]
    t = waves["time"]
    reference = loop_measure.crossings(t, waves["ref"], vdd / 2)
    divider = loop_measure.crossings(t, waves["div"], vdd / 2)
    errors = loop_measure.phase_errors(reference, divider)[:SETTLE_CYCLES]
    print(f"settling run: boot done at {settled['boot']['ps']} ps with acq_en {settled['boot']['acq_en']}, "
          f"{settled['points']} points in {settled['seconds']:.0f} s, "
          f"{1e3 * settled['seconds'] / settled['points']:.2f} ms a point", flush=True)
    print("settling run phase error by cycle (ps): " + " ".join(f"{1e12 * error:.1f}" for error in errors))
    watched_low(waves, vdd, 0.5e-9, ("preset", "bias_pd", "lor"))
    if settled["boot"]["acq_en"] != "1" or 1e-12 * settled["boot"]["ps"] >= reference[0]:
        raise SystemExit("loop: the settling run did not start with the acquisition pump on")
    settle = loop_measure.settle_cycles(errors, SETTLE_LIMIT)
    lock_rise = loop_measure.crossings(t, waves["lock"], vdd / 2)
    flag = loop_measure.flag_cycles(reference, lock_rise[0] if lock_rise.size else None)
    acq_fall = loop_measure.crossings(t, waves["acq_en"], vdd / 2, rising=False)
    # An unsettled run still gives the lock run's figures and the agreement, and leaves settle_cycles unprinted.
    if settle is None:
        print(f"settling run: the 8-cycle mean phase error did not stay below {1e12 * SETTLE_LIMIT:.0f} ps "
              f"within {SETTLE_CYCLES} cycles", flush=True)
    if flag is None:
        raise SystemExit("loop: the lock flag never rose in the settling run")
    if acq_fall.size == 0 or acq_fall[0] < lock_rise[0]:
        raise SystemExit("loop: acq_en did not fall after lock in the settling run")

    # lock run: counts, correction sign, power and the output through the switch
    waves = locked["waves"]
    t = waves["time"]
    reference = loop_measure.crossings(t, waves["ref"], vdd / 2)
    divider = loop_measure.crossings(t, waves["div"], vdd / 2)
    oscillator = loop_measure.crossings(t, waves["vco"], vdd / 2)
    lock_errors = loop_measure.phase_errors(reference, divider)
    print(f"lock run: boot done at {locked['boot']['ps']} ps with acq_en {locked['boot']['acq_en']}, "
          f"{locked['points']} points in {locked['seconds']:.0f} s, "
          f"{1e3 * locked['seconds'] / locked['points']:.2f} ms a point", flush=True)
    print("lock run phase error by cycle (ps): " + " ".join(f"{1e12 * error:.2f}" for error in lock_errors))
    watched_low(waves, vdd, 0.5e-9, ("preset", "bias_pd", "lor"))
    if locked["boot"]["acq_en"] != "1" or 1e-12 * locked["boot"]["ps"] >= reference[0]:
        raise SystemExit("loop: the lock run did not start with the acquisition pump on")
    count_errors, counts = loop_measure.count_errors(oscillator, divider[divider > oscillator[0]], N)
    print("lock run oscillator edges by divider period: " + " ".join(str(count) for count in counts))
    sign_errors = loop_measure.sign_errors(lock_errors, STEP_CYCLE, SIGN_TOLERANCE)
    acq_fall = loop_measure.crossings(t, waves["acq_en"], vdd / 2, rising=False)
    if acq_fall.size == 0 or acq_fall[-1] > t[-1] - 2 * T_REF:
        raise SystemExit("loop: acq_en did not fall inside the lock run")
    switch = acq_fall[-1]
    period = 1 / F_TARGET
    window = (max(switch - 3 * T_REF, reference[0]), min(switch + 3 * T_REF, t[-1]))
    phase = min_phase_pct(t, waves["clk_out"], vdd / 2, period, windows=[window])
    power = power_mw(waves, vdd, (t[-1] - 4 * T_REF, t[-1]))

    print("figure, run")
    print(f"flag_cycles = {flag}")
    print("  from the settling run (behavioural oscillator and divider, transistor PFD, pumps, filter, bias)")
    if settle is not None:
        print(f"settle_cycles = {settle}")
        print("  from the settling run")
    else:
        print("settle_cycles is not given: the settling run did not settle")
    print(f"settle_start_error_pct = {settled['start_error']:.4f}")
    print("  from the settling run (fitted table at the start vctrl)")
    print(f"start_error_pct = {locked['start_error']:.4f}")
    print("  from the lock run's start on the whole transistor deck")
    print(f"count_errors = {count_errors}")
    print(f"  from the lock run ({counts.size} divider periods)")
    print(f"sign_errors = {sign_errors}")
    print(f"  from the lock run ({1e12 * STEP:.0f} ps reference step at cycle {STEP_CYCLE})")
    print(f"power_mw = {power:.4f}")
    print("  from the lock run, last four reference cycles in track")
    print(f"min_phase_pct = {phase:.3f}")
    print(f"  from the lock run, acq_en falls at {1e9 * switch:.3f} ns")
    print(f"start_vctrl = {locked['vctrl']:.5f}")
    print(f"settle_ms_per_point = {1e3 * settled['seconds'] / settled['points']:.3f}")
    print(f"settle_points = {settled['points']}")
    print(f"settle_step_ps = {settled['step'][:-1]}")
    print(f"lock_ms_per_point = {1e3 * locked['seconds'] / locked['points']:.3f}")
    print(f"lock_points = {locked['points']}")


def pump_code(fit, band, ni):
    """The calibration's pump code for a band, or None while the pump has no measured code."""
    if not fit.pump_codes:
        return None
    from niara import calibration
    return calibration.code_for(float(fit.frequency(band, fit.vpreset)), float(fit.frequency(band, fit.vpreset_high)),
                                ni)


def detector_gain(ni, frac, clip):
    """Share of cycles whose modulator error (dither on) stays inside clip periods (1 in integer mode)."""
    if frac == 0:
        return 1.0
    ratios = model.Mash111(ni, frac, dither=True).ratios(MODULATOR_CYCLES + 2)[2:]
    return model.clip_gain(model.mash_error(ratios, ni, frac + 0.5), clip)


def hold_run(fit, band, vctrl, code):
    """The settling run's case in the model over HOLD_CYCLES, and its largest 8-cycle mean |phase error|
    over the windows that start at the settle cycle or later, the settle cycle counted over the settling
    run's own length."""
    run = model.cycles(fit, band, vctrl, HOLD_CYCLES, N, dither=False, acq=True, trk=True, start_error=PHASE_STEP,
                       code=code, lock=(detector := model.LockDetect()))
    errors = run["errors"]
    print(f"hold: band {band}, {vctrl:.4f} V, pump code {'as built' if code is None else code}, reference "
          f"{1e12 * PHASE_STEP:.0f} ps ahead, lock flag at cycle "
          f"{'none' if detector.flag_edge is None else detector.flag_edge + 1}, acquisition pump off from cycle "
          f"{'none' if detector.acq_off_edge is None else detector.acq_off_edge + 1}, lock "
          f"{'held' if detector.lock else 'lost'} at the end", flush=True)
    print("hold phase error by cycle (ps): " + " ".join(f"{1e12 * error:.1f}" for error in errors), flush=True)
    settle, hold, peak = hold_window(errors)
    if settle is None:
        print(f"hold: the 8-cycle mean did not stay below {1e12 * SETTLE_LIMIT:.0f} ps within {SETTLE_CYCLES} "
              f"cycles, so hold_ps is not given", flush=True)
        return {"hold": None, "settle": None, "peak": peak, "errors": errors}
    print(f"hold: settled at cycle {settle} over the first {SETTLE_CYCLES}, largest 8-cycle mean "
          f"{1e12 * hold:.2f} ps in the window ending at cycle {peak}, largest |phase error| "
          f"{1e12 * np.max(np.abs(errors[settle - 1:])):.2f} ps at cycle "
          f"{settle + int(np.argmax(np.abs(errors[settle - 1:])))}",
          flush=True)
    return {"hold": hold, "settle": settle, "peak": peak, "errors": errors}


def hold_window(errors):
    """Settle cycle over the settling run's length, then the largest 8-cycle mean |phase error| and the cycle
    that ends its window, over the windows that start at the settle cycle or later.

    An unsettled run gives no settle cycle and no mean, and the peak over every window.
    """
    errors = np.asarray(errors, dtype=float)
    means = np.convolve(np.abs(errors), np.ones(8) / 8, mode="valid")
    ends = np.arange(8, errors.size + 1)
    settle = loop_measure.settle_cycles(errors[:SETTLE_CYCLES], SETTLE_LIMIT)
    if settle is None:
        return None, None, int(ends[np.argmax(means)])

    # windows that start at the settle cycle, so that the settling itself is not counted
    after = ends - 8 >= settle - 1
    peak = int(ends[after][np.argmax(means[after])])
    return settle, float(means[ends == peak][0]), peak


def model_bench(folder, header, netlist, vdd, corner):
    """Fit the blocks at this corner, then the model rows."""
    print(f"model bench at {corner}, {vdd} V", flush=True)
    timer = model_fit.Timer()
    targets = [(ni + frac / 65536) * F_REF for _, ni, frac in MODEL_CASES]
    fit, points = model_fit.measure(folder, header, netlist, vdd, corner, targets, WORKERS, timer)
    path = Path(folder) / "model_fit.json"
    path.write_text(fit.to_json())
    clip = fit.clip_point(*points[-1]) * float(fit.frequency(*points[-1]))
    print(f"clip point {clip:.3f} T_vco at 6.0 GHz, held in periods over bands by the replica chain", flush=True)
    if not fit.pump_codes:
        print("pump: no pump-current code in the netlist, so every case runs at the pump as built", flush=True)

    # settling case at the loop bench's lock point and the calibration's code
    settle_band, settle_vctrl = fit.lock_band(F_TARGET)
    settle_code = pump_code(fit, settle_band, N)

    # tracking pump's short-pulse charge at that code, into every later model run
    rows = timer.run("lock charge", model_fit.lock_charge, folder, header, netlist, vdd,
                     fit.pump_code if settle_code is None else settle_code, settle_vctrl)
    fit.lock_charge = model_fit.fitted_lock_charge(rows, fit.t_rst)
    path.write_text(fit.to_json())
    up, dn = fit.pump(settle_vctrl, settle_code)
    lock_offset = -fit.lock_charge / min(up, dn)
    print(f"lock charge at band {settle_band}, {settle_vctrl:.4f} V, pump code "
          f"{'as built' if settle_code is None else settle_code}, up and down pulsed together: "
          + ", ".join(f"{1e12 * width:.0f} ps {1e15 * charge:+.4f} fC" for width, charge in rows)
          + f"; {1e15 * fit.lock_charge:+.4f} fC at t_rst {1e12 * fit.t_rst:.1f} ps, a static offset of "
          f"{1e12 * lock_offset:+.2f} ps at {1e6 * min(up, dn):.2f} uA", flush=True)

    # bandwidth and phase margin of the tracking loop
    started = timer.now()
    results, acquisition = [], []
    for (name, ni, frac), (band, vctrl) in zip(MODEL_CASES, points):
        code = pump_code(fit, band, ni)
        # Both tracking pulses end at the window, so the net charge follows the error up to Δt.
        net = fit.window(band, vctrl) * float(fit.frequency(band, vctrl))
        gain = detector_gain(ni, frac, net)
        leading = detector_gain(ni, frac, fit.clip_point(band, vctrl) * float(fit.frequency(band, vctrl)))
        loop = model.linear(fit, band, vctrl, ni + frac / 65536, code, gain)
        results.append((name, loop))
        print(f"case {name}: band {band}, vctrl {vctrl:.4f} V, K_vco {loop.kvco / 1e9:.2f} GHz/V, pump code "
              f"{'as built' if code is None else code}, I_trk {1e6 * loop.current / gain:.2f} uA, g {gain:.3f} "
              f"(P(|x| < {net:.3f}); {leading:.3f} at the leading pulse's clip point), "
              f"bandwidth {loop.bandwidth_hz / 1e6:.3f} MHz, crossover {loop.crossover_hz / 1e6:.3f} MHz, "
              f"phase margin {loop.phase_margin_deg:.1f} deg", flush=True)

        # The acquisition pump has no window, so it adds acq_ratio at full detector gain.
        acquiring = model.linear(fit, band, vctrl, ni + frac / 65536, code, gain + fit.acq_ratio)
        acquisition.append((name, acquiring))
        print(f"case {name}, acquisition: {1 + fit.acq_ratio:.1f} times the tracking current, crossover "
              f"{acquiring.crossover_hz / 1e6:.3f} MHz, phase margin {acquiring.phase_margin_deg:.1f} deg, "
              f"bandwidth {acquiring.bandwidth_hz / 1e6:.3f} MHz", flush=True)
    timer.parts["linear"] = timer.now() - started
    acq_margin = min(acquisition, key=lambda item: item[1].phase_margin_deg)
    lowest = min(results, key=lambda item: item[1].bandwidth_hz)
    highest = max(results, key=lambda item: item[1].bandwidth_hz)
    chosen = lowest if lowest[1].bandwidth_hz / 1e6 < 4e6 / highest[1].bandwidth_hz else highest
    margin = min(results, key=lambda item: item[1].phase_margin_deg)

    # settling case over the hold, the acquisition pump off when the logic's lock flag rises
    started = timer.now()
    hold = hold_run(fit, settle_band, settle_vctrl, settle_code)
    timer.parts["hold"] = timer.now() - started

    # fractional spurs from the cycle model, dither on, fitted mismatch and leakage
    started = timer.now()
    spurs = []
    for name, frac in SPUR_FRACTIONS:
        target = (SPUR_NI + frac / 65536) * F_REF
        (band, vctrl), = model_fit.case_points(fit, [target], fit.vpreset)
        run = model.cycles(fit, band, vctrl, SPUR_SETTLE + SPUR_CYCLES, SPUR_NI, frac, dither=True,
                           code=pump_code(fit, band, SPUR_NI), trk=True)
        level, frequency = model.spur_dbc(run["output"][SPUR_SETTLE:],
                                          model.spur_frequencies(frac / 65536, SPUR_CYCLES))
        spurs.append((name, level, frequency))
        print(f"spur at {SPUR_NI} + {name}: {level:.1f} dBc at {frequency * F_REF / 1e3:.1f} kHz "
              f"(band {band}, {SPUR_CYCLES} cycles after {SPUR_SETTLE})", flush=True)
    timer.parts["spur"] = timer.now() - started
    worst = max(spurs, key=lambda item: item[1])

    # cold start and jitter from their own modules
    coldstart_us = jitter_ps = None
    started = timer.now()
    try:
        from niara import coldstart
    except ImportError as error:
        print(f"cold start: not run, niara.coldstart cannot be imported ({error})", flush=True)
    else:
        try:
            results_cold = coldstart.cold_start(fit, Path(folder) / "coldstart", coldstart.corner_cases(corner))
            coldstart_us = coldstart.slowest_lock(results_cold)
        except Exception as error:  # every failure leaves the figure out, so its row fails
            print(f"cold start: failed, {error}", flush=True)
    timer.parts["cold start"] = timer.now() - started
    started = timer.now()
    try:
        from niara import noise
    except ImportError as error:
        print(f"jitter: not run, niara.noise cannot be imported ({error})", flush=True)
    else:
        index = [name for name, _, _ in MODEL_CASES].index(JITTER_CASE)
        band, _ = points[index]
        try:
            jitter_ps, _ = noise.jitter(folder, header, netlist, vdd, fit, model=model, point=points[index],
                                        code=pump_code(fit, band, MODEL_CASES[index][1]), workers=WORKERS)
        except Exception as error:  # every failure leaves the figure out, so its row fails
            print(f"jitter: failed, {error}", flush=True)
    timer.parts["jitter"] = timer.now() - started

    print("figure, run")
    print(f"bw_mhz = {chosen[1].bandwidth_hz / 1e6:.4f}")
    print(f"  case {chosen[0]}, the {'lowest' if chosen is lowest else 'highest'} over the cases; linear tracking "
          f"loop on the fit of this run")
    print(f"crossover_mhz = {chosen[1].crossover_hz / 1e6:.4f}")
    print(f"  case {chosen[0]}")
    print(f"pm_deg = {margin[1].phase_margin_deg:.2f}")
    print(f"  case {margin[0]}, the lowest over the cases")
    print(f"acq_pm_deg = {acq_margin[1].phase_margin_deg:.2f}")
    print(f"  case {acq_margin[0]}, the lowest over the cases; linear loop with both pumps on")
    print(f"acq_crossover_mhz = {acq_margin[1].crossover_hz / 1e6:.4f}")
    print(f"  case {acq_margin[0]}")
    if hold["hold"] is not None:
        print(f"hold_ps = {1e12 * hold['hold']:.2f}")
        print(f"  settling case over {HOLD_CYCLES} cycles, largest 8-cycle mean |phase error| in a window from "
              f"the settle cycle {hold['settle']} on, the window ending at cycle {hold['peak']}")
    print(f"hold_peak_cycle = {hold['peak']}")
    print(f"lock_charge_fc = {1e15 * fit.lock_charge:.4f}")
    print(f"lock_offset_ps = {1e12 * lock_offset:.3f}")
    print(f"spur_dbc = {worst[1]:.2f}")
    print(f"  at {SPUR_NI} + {worst[0]}, {worst[2] * F_REF / 1e3:.1f} kHz; cycle model on the fit of this run")
    if coldstart_us is not None:
        print(f"coldstart_us = {coldstart_us:.3f}")
        print("  slowest lock over the cold-start cases; logic in cocotb around the model on the fit of this run")
    if jitter_ps is not None:
        print(f"jitter_ps = {jitter_ps:.3f}")
        print(f"  estimate at {JITTER_CASE}; ring ISF and device noise from this run, shaped by the model's loop")
    print(f"clip_over_tvco = {clip:.4f}")
    print(f"w_lock_ps = {1e12 * fit.w_lock:.2f}")
    for part, seconds in timer.parts.items():
        print(f"cpu seconds, {part}: {seconds:.0f}")
    print(f"model_cpu_s = {timer.now():.0f}")
    print(spice.restarts_line())
    print(spice.cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"loop: {error}")
