# Logic closed around the loop model
import heapq
import json
import os
import time as clock
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer

from niara.model import Loop, LoopFit

PICO = 1e-12
CTRL, FREQ, LOCK, STATUS, TEST = 0x00, 0x04, 0x08, 0x0C, 0x10
MODES = ("off", "preset", "search", "acquire", "track", "hold", "cal_fail", "manual")
OFF, PRESET, SEARCH, ACQUIRE, TRACK, HOLD, CAL_FAIL, MANUAL = range(8)
DECIDING = 4
ACQUIRE_TIMEOUT = 2000
DIV_HIGH_PERIODS = 2.5
WINDOW_HALF = 128
RESET_RELEASE = 10e-9
BIAS_START = 190e-9
OUTPUTS = ("band", "ratio", "preset_en", "acq_en", "trk_en", "clk_en", "bias_pd", "lock", "lor",
           "cal_fail")
OPTIONAL_OUTPUTS = ("pump_code", "preset_high")


class CaseFailure(Exception):
    """A check of the case did not hold."""


class HarnessError(Exception):
    """The harness and the model disagree."""


class CycleLimit(Exception):
    """The case ran out of reference cycles before it was decided."""


class Apb:
    """APB requester, stepped on falling reference edges."""

    def __init__(self, dut):
        self.dut = dut
        self.queue = []
        self.phase = "idle"
        self.current = None
        self.reads = []
        self.refused = []
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0

    def write(self, address, data):
        self.queue.append((True, address, data))

    def read(self, address):
        self.queue.append((False, address, 0))

    @property
    def busy(self):
        return bool(self.queue) or self.phase != "idle"

    def step(self):
        dut = self.dut

        # finish the access phase, then start the next transfer
        if self.phase == "setup":
            dut.penable.value = 1
            self.phase = "access"
            return
        if self.phase == "access":
            write, address, data = self.current
            if not write:
                self.reads.append((address, int(dut.prdata.value)))
            elif int(dut.pslverr.value):
                self.refused.append((address, data))
            dut.psel.value = 0
            dut.penable.value = 0
            self.phase = "idle"
        if self.queue:
            self.current = self.queue.pop(0)
            write, address, data = self.current
            dut.paddr.value = address
            dut.pwrite.value = int(write)
            dut.pwdata.value = data
            dut.psel.value = 1
            self.phase = "setup"


class Reference:
    """Reference rising edges, with a period step and a gap set by edge count."""

    def __init__(self, period, start):
        self.period = period
        self.time = start
        self.count = 0
        self.step_at = None
        self.step_period = period
        self.gap_at = None
        self.gap_periods = 0

    def __iter__(self):
        while True:
            if self.step_at is not None and self.count >= self.step_at:
                self.period = self.step_period
                self.step_at = None
            if self.gap_at is not None and self.count >= self.gap_at:
                self.time += self.gap_periods * self.period
                self.gap_at = None
            self.count += 1
            yield self.time
            self.time += self.period


def pfd_result(loop, fit):
    """(reset time, clip, near) of the PFD cycle that the model is about to reset, or None.

    The window is the one the model set at the cycle's first edge, because the replica chain follows
    the band and vctrl."""
    if loop.reset_at is None:
        return None
    error = loop.dn_start - loop.up_start
    width = loop.reset_at - min(loop.up_start, loop.dn_start)
    return loop.reset_at, width > loop.window_width, abs(error) <= fit.w_lock


class Harness:
    """Clocks and flags from the model into the logic, controls from the logic into the model."""

    def __init__(self, dut, fit, case):
        self.dut = dut
        self.fit = fit
        self.case = case
        self.period = 1.0 / fit.f_ref
        self.reference = Reference(self.period, 4e-9)
        self.loop = Loop(fit, fit.vpreset, fit.vpreset, 8, self.reference)
        self.apb = Apb(dut)
        self.heap = []
        self.sequence = 0
        self.pending = None
        self.now = 0.0
        self.limit = int(case["cycle_limit"])
        self.bias_start = float(case.get("bias_start", BIAS_START))
        self.ref_cycles = 0
        self.ref_rises = []
        self.div_edges = 0
        self.outputs = {}
        self.changes = []
        self.ring_running = False
        self.bias_low_at = None
        self.last_flags = None
        self.predicted = {}
        self.last_div = None
        self.div_period = None
        self.ratio_in_use = None
        self.ratio_next = None
        self.watchers = []
        self.optional = [name for name in OPTIONAL_OUTPUTS if hasattr(dut, name)]
        self.events = {}
        self.steps = []
        self.counting = None
        self.verdict = {}
        self.trace = [] if case.get("trace") else None

    def push(self, time, kind, value=None):
        heapq.heappush(self.heap, (time, self.sequence, kind, value))
        self.sequence += 1

    def read_outputs(self):
        dut = self.dut
        values = {name: int(getattr(dut, name).value) for name in OUTPUTS + tuple(self.optional)}
        values["mode"] = int(dut.mode.value)
        return values

    # hand the logic's outputs to the model
    def apply(self, values):
        changed = {name: value for name, value in values.items() if self.outputs.get(name) != value}
        if not changed:
            return
        self.outputs.update(changed)
        for name, value in changed.items():
            self.changes.append((self.now, name, value))
        update = {}
        for name, control, kind in (("band", "band", int), ("ratio", "ratio", int),
                                    ("preset_en", "preset", bool), ("preset_high", "preset_high", bool),
                                    ("acq_en", "acq", bool), ("trk_en", "trk", bool),
                                    ("pump_code", "code", int)):
            if name in changed:
                update[control] = kind(values[name])
        if update:
            self.loop.set_controls(**update)

        # the ring starts a bias start-up time after bias_pd falls
        if "bias_pd" in changed:
            if values["bias_pd"]:
                self.bias_low_at = None
                self.ring_running = False
            else:
                self.bias_low_at = self.now
        if "mode" in changed:
            self.events.setdefault(MODES[values["mode"]], self.now)
        for name in ("lock", "cal_fail", "lor", "preset_en", "clk_en", "preset_high"):
            if changed.get(name):
                self.events.setdefault(name, self.now)
        if "preset_high" in changed and not values["preset_high"] and "preset_high" in self.events:
            self.events.setdefault("preset_high_end", self.now)
        if changed.get("mode") == ACQUIRE and "calibration" not in self.verdict:
            self.note_calibration()

    def next_event(self):
        if self.pending is None:
            self.pending = self.loop.next_edge()
        kind, time = self.pending
        if self.heap and self.heap[0][0] <= time:
            time, _, kind, value = heapq.heappop(self.heap)
            return time, kind, value
        self.pending = None
        return time, kind, None

    # advance to the next event and pass its effect on
    # The model's next edge is asked for only after the logic's reaction to
    # the last one has been handed back, so a new ratio or pump state takes
    # effect at the edge that caused it. Only lor can change on a falling
    # divider edge, and it reaches the model at the model's next edge.
    async def step(self):
        time, kind, value = self.next_event()
        wait = max(round(time / PICO) - self.sim_ps, 1)
        await Timer(wait, unit="ps")
        self.sim_ps += wait
        self.now = max(self.now, time)
        self.fire(time, kind, value)
        await ReadOnly()
        self.apply(self.read_outputs())
        if kind == "ref":
            if self.outputs.get("mode") == SEARCH or self.counting is not None:
                self.watch_search()
            for watcher in list(self.watchers):
                watcher(self)
            if self.trace is not None:
                self.trace.append((self.now, self.loop.last_error, self.loop.vctrl, self.outputs.get("mode"),
                                   self.outputs.get("lock"), self.outputs.get("acq_en"), self.outputs.get("band")))

    def fire(self, time, kind, value):
        dut = self.dut
        if kind == "ref":
            dut.ref_clk.value = 1
            self.ref_cycles += 1
            self.ref_rises.append(time)
            self.push(time + 0.5 * self.period, "ref_fall")
            if not self.ring_running and self.bias_low_at is not None \
                    and time - self.bias_low_at >= self.bias_start:
                self.ring_running = True
                self.events.setdefault("ring_start", time)
            if self.ref_cycles > self.limit:
                raise CycleLimit(f"no decision within {self.limit} reference cycles")
        elif kind == "ref_fall":
            dut.ref_clk.value = 0
            self.apb.step()
        elif kind == "div":
            self.ratio_in_use, self.ratio_next = self.ratio_next, self.outputs.get("ratio")
            if self.last_div is not None:
                self.div_period = time - self.last_div
            self.last_div = time
            if self.ring_running:
                dut.div_clk.value = 1
                self.div_edges += 1
                high = 0.5 * (self.div_period or self.period)
                if self.div_period and self.ratio_in_use:
                    high = min(high, DIV_HIGH_PERIODS * self.div_period / self.ratio_in_use)
                self.push(time + high, "div_fall")
        elif kind == "div_fall":
            dut.div_clk.value = 0
        elif kind == "flags":
            dut.clip.value = int(value[0])
            dut.near.value = int(value[1])
        elif kind == "reset":
            dut.rst_n.value = 1

        if kind in ("ref", "div"):
            self.watch_flags(time)

    # pass each PFD result on at the time it becomes valid
    # The model records a cycle's clip and near when it processes the reset,
    # which it does only on its way to the following clock edge, a reference
    # period late for the logic. The harness takes them from the PFD state at
    # the closing edge instead, and checks them against the model's own
    # record when that arrives.
    def watch_flags(self, time):
        loop = self.loop
        closing = pfd_result(loop, self.fit)
        if closing is not None and closing[0] not in self.predicted:
            reset, clip, near = closing
            self.predicted[reset] = (clip, near)
            self.push(reset, "flags", (clip, near))
        clip, near, valid = loop.flags
        if valid is None or valid == self.last_flags:
            return
        self.last_flags = valid
        expected = self.predicted.pop(valid, None)
        if expected is None:
            self.push(max(valid, time), "flags", (bool(clip), bool(near)))
        elif expected != (bool(clip), bool(near)):
            raise HarnessError(f"PFD flags at {valid:.4e} s: predicted {expected}, model {(clip, near)}")

    # note each count window and decision of the band search
    def watch_search(self):
        search = self.dut.search
        step = int(search.step.value)
        gate = int(search.gate.value)
        if gate and self.counting is None:
            self.counting = {"band": int(search.band.value), "start_us": self.now * 1e6}
        elif step == DECIDING and self.counting is not None:
            self.counting.update(count=int(search.measured.value), end_us=self.now * 1e6)
            self.steps.append(self.counting)
            self.counting = None

    # note the loop-gain calibration's counts and code on the way into acquire
    def note_calibration(self):
        dut = self.dut
        if not hasattr(dut, "pump_code"):
            return
        found = {"pump_code": int(dut.pump_code.value)}
        for owner, name in (("search", "band_count"), ("gain", "count_high")):
            if hasattr(dut, owner) and hasattr(getattr(dut, owner), name):
                found[name] = int(getattr(getattr(dut, owner), name).value)
        self.verdict["calibration"] = found

    async def start(self):
        dut = self.dut
        for name in ("ref_clk", "div_clk", "clip", "near", "rst_n"):
            getattr(dut, name).value = 0
        await Timer(1000, unit="ps")
        self.sim_ps = 1000
        self.now = 1e-9
        self.push(RESET_RELEASE, "reset")
        self.events["reset_release"] = RESET_RELEASE

    async def run_until(self, predicate, cycles, what):
        """Step until predicate(self) holds, within a number of reference cycles."""
        end = self.ref_cycles + cycles
        while not predicate(self):
            if self.ref_cycles >= end:
                raise CaseFailure(f"{what} not seen within {cycles} reference cycles")
            await self.step()
        return self.now

    async def run_cycles(self, cycles):
        end = self.ref_cycles + cycles
        while self.ref_cycles < end:
            await self.step()

    def output(self, name):
        return self.outputs.get(name, 0)

    def times_us(self):
        return {name: time * 1e6 for name, time in self.events.items()}


# case scripts

def frequency_word(case):
    return (int(case.get("frac", 0)) << 16) | int(case["ni"])


async def program(harness, case):
    """Release reset, then write the lock thresholds, the frequency word and enable."""
    await harness.run_until(lambda h: h.ref_cycles >= 4, 8, "reference edges after reset")
    apb = harness.apb
    if "lock_clips" in case:
        apb.write(LOCK, int(case["lock_clips"]) | int(case.get("loss_clips", 12)) << 8)
    apb.write(FREQ, frequency_word(case))
    apb.write(CTRL, 1 | int(bool(case.get("dither", False))) << 1)
    await harness.run_until(lambda h: not h.apb.busy, 16, "APB writes")
    if apb.refused:
        raise CaseFailure(f"APB write refused: {apb.refused}")


def expect_lock_by(harness, case):
    return harness.events["reset_release"] + float(case.get("lock_limit_us", 20.0)) * 1e-6


async def cold_start(harness, case):
    """Power up and run to lock or cal_fail; judge the lock time or the failure."""
    await program(harness, case)
    await harness.run_until(lambda h: h.output("lock") or h.output("cal_fail"), harness.limit,
                            "lock or cal_fail")
    if case.get("expect", "lock") == "lock":
        if harness.output("cal_fail"):
            raise CaseFailure("cal_fail where lock was expected")
        lock_us = (harness.events["lock"] - harness.events["reset_release"]) * 1e6
        harness.verdict["lock_us"] = lock_us
        if harness.events["lock"] > expect_lock_by(harness, case):
            raise CaseFailure(f"lock at {lock_us:.2f} us, over {case.get('lock_limit_us', 20.0)} us")
    else:
        if harness.output("lock"):
            raise CaseFailure("lock where cal_fail was expected")
        acquire = harness.events.get("acquire")
        if acquire is None:
            raise CaseFailure("cal_fail without an acquisition")
        late = (harness.events["cal_fail"] - acquire) / harness.period
        harness.verdict["cal_fail_cycles"] = late
        if late > ACQUIRE_TIMEOUT + 4:
            raise CaseFailure(f"cal_fail {late:.0f} cycles after acquisition, over {ACQUIRE_TIMEOUT + 4}")


async def hold_lock(harness, case, cycles):
    """Stay in lock with acq_en low for a number of reference cycles."""
    start = harness.ref_cycles
    watch = {"drop": None}

    def check(h):
        if watch["drop"] is None and (not h.output("lock") or h.output("acq_en")):
            watch["drop"] = h.ref_cycles - start

    harness.watchers.append(check)
    await harness.run_cycles(cycles)
    harness.watchers.remove(check)
    if watch["drop"] is not None:
        raise CaseFailure(f"lock or acq_en changed {watch['drop']} cycles into a {cycles}-cycle hold")
    harness.verdict["held_cycles"] = cycles


async def fractional_hold(harness, case):
    await cold_start(harness, case)
    await hold_lock(harness, case, int(case["hold_cycles"]))


async def frequency_step(harness, case):
    """Step the reference frequency in lock; lock must drop within the limit."""
    await cold_start(harness, case)
    verdict = harness.verdict
    await hold_lock(harness, case, int(case.get("settle_cycles", 512)))
    reference = harness.reference
    reference.step_period = harness.period / (1.0 + float(case["step"]))
    reference.step_at = reference.count + 2
    edge = len(harness.ref_rises)
    limit = int(case["drop_cycles"])
    windows = {}

    def window(h):
        windows[h.ref_rises[-1]] = int(h.dut.detector.window_cycle.value)

    harness.watchers.append(window)
    await harness.run_until(lambda h: not h.output("lock"), 4 * limit, "loss of lock")
    harness.watchers.remove(window)

    # count from the last reference edge of the old period
    rises = harness.ref_rises
    changed = [index for index in range(edge, len(rises) - 1)
               if abs(rises[index + 1] - rises[index] - harness.period) > 1e-13]
    if not changed:
        raise HarnessError("the reference period did not change")
    stepped = rises[changed[0]]
    cycles = sum(1 for time in rises if stepped < time <= harness.now)
    verdict["window_cycle_at_step"] = windows.get(stepped)
    verdict["drop_cycles"] = cycles
    if cycles > limit:
        raise CaseFailure(f"lock dropped {cycles} cycles after the step, over {limit}")


async def reference_gap(harness, case):
    """Stop the reference in lock; lor within 4 periods, pumps parked, lock back."""
    await cold_start(harness, case)
    verdict = harness.verdict
    await hold_lock(harness, case, int(case.get("settle_cycles", 256)))
    reference = harness.reference
    reference.gap_periods = int(case["gap_periods"])
    reference.gap_at = reference.count + 2
    edges = len(harness.ref_rises)

    # find the last edge before the gap and the lor edge
    await harness.run_until(lambda h: h.output("lor"), 64, "lor")
    last = max(time for time in harness.ref_rises[edges:])
    lor_rise = max(time for time, name, value in harness.changes if name == "lor" and value)
    verdict["lor_periods"] = (lor_rise - last) / harness.period
    parked = {"bad": 0}

    def pumps(h):
        if h.output("lor") and (h.output("acq_en") or h.output("trk_en")):
            parked["bad"] += 1

    harness.watchers.append(pumps)
    await harness.run_until(lambda h: len(h.ref_rises) > edges + 3 and not h.output("lor"),
                            int(case["gap_periods"]) + 64, "the reference back")
    harness.watchers.remove(pumps)
    lost = [t for t, name, value in harness.changes if t >= last and name in ("acq_en", "trk_en")]
    back = harness.ref_rises[-1]
    await harness.run_until(lambda h: h.output("lock") and h.now > back, ACQUIRE_TIMEOUT, "lock back")
    verdict["relock_us"] = (harness.now - back) * 1e6
    if verdict["lor_periods"] > 4.0:
        raise CaseFailure(f"lor {verdict['lor_periods']:.2f} periods after the last edge, over 4")
    if parked["bad"] or not lost:
        raise CaseFailure("pumps not parked while lor was high")


async def retune(harness, case):
    """Write a new NI in track; clk_en stays low through preset and search, lock comes back."""
    await cold_start(harness, case)
    verdict = harness.verdict
    await harness.run_cycles(int(case.get("settle_cycles", 256)))
    await harness.run_until(lambda h: h.output("lock"), ACQUIRE_TIMEOUT, "track before the write")
    harness.apb.write(FREQ, int(case["retune_ni"]))
    written = harness.now
    gated = {"bad": []}

    def gate(h):
        if h.output("mode") in (PRESET, SEARCH) and h.output("clk_en"):
            gated["bad"].append(h.now)

    harness.watchers.append(gate)
    await harness.run_until(lambda h: h.output("mode") == PRESET, 64, "preset after the write")
    await harness.run_until(lambda h: h.output("lock"), int(case["relock_cycles"]), "lock after the retune")
    harness.watchers.remove(gate)
    band_moves = [t for t, name, _ in harness.changes if name == "band" and t > written]
    falls = [t for t, name, value in harness.changes if name == "clk_en" and not value and t > written]
    verdict["relock_us"] = (harness.now - written) * 1e6
    if gated["bad"]:
        raise CaseFailure(f"clk_en high in preset or search at {gated['bad'][0] * 1e6:.3f} us")
    if not falls or (band_moves and falls[0] > band_moves[0]):
        raise CaseFailure("clk_en did not fall before the band moved")
    if verdict["relock_us"] > float(case.get("lock_limit_us", 20.0)):
        raise CaseFailure(f"lock back {verdict['relock_us']:.2f} us after the write, over the limit")


async def short_run(harness, case):
    """Run a few hundred cycles from reset and check that the sequencer leaves off."""
    await program(harness, case)
    await harness.run_cycles(int(case["cycles"]))
    harness.verdict["mode"] = MODES[harness.output("mode")]
    if harness.output("mode") == OFF or harness.div_edges == 0:
        raise CaseFailure(f"still in {MODES[harness.output('mode')]} with {harness.div_edges} divider edges")


async def search_gaps(harness, case):
    """Stop the reference halfway through every count of the search and the calibration; lock must
    still come within the cold-start limit."""
    dut = harness.dut
    gaps = {"windows": 0, "lor": 0, "done": set()}

    # open a gap once in each count window, halfway through it
    # A window that a gap interrupts is counted again, so each step is keyed
    # by what it measures and stopped only the first time.
    def stop(h):
        search = dut.search
        keys = []
        if int(search.gate.value):
            keys.append(("search", int(search.band.value), int(search.bit_index.value),
                         int(search.zero_trial.value)))
        if hasattr(dut, "gain") and int(dut.gain.gate.value):
            keys.append(("gain",))
        for key in keys:
            if key not in gaps["done"]:
                gaps["done"].add(key)
                h.reference.gap_at = h.reference.count + WINDOW_HALF
                h.reference.gap_periods = int(case["gap_periods"])
                gaps["windows"] += 1

    def count_lor(h):
        if h.outputs.get("lor") and not gaps.get("high"):
            gaps["lor"] += 1
        gaps["high"] = bool(h.outputs.get("lor"))

    harness.watchers += [stop, count_lor]
    await cold_start(harness, case)
    harness.verdict.update(gaps=gaps["windows"], lor_events=gaps["lor"])
    if gaps["lor"] < gaps["windows"]:
        raise CaseFailure(f"{gaps['windows']} gaps but lor rose {gaps['lor']} times")


SCRIPTS = {
    "cold_start": cold_start,
    "fractional_hold": fractional_hold,
    "frequency_step": frequency_step,
    "reference_gap": reference_gap,
    "retune": retune,
    "search_gaps": search_gaps,
    "short_run": short_run,
}


@cocotb.test()
async def run_case(dut):
    """Run the case named by NIARA_CASE and write its result to NIARA_RESULT."""
    case = json.loads(Path(os.environ["NIARA_CASE"]).read_text())
    fit = LoopFit.from_json(Path(case["fit"]).read_text())
    harness = Harness(dut, fit, case)
    result = {"name": case["name"], "kind": case["kind"]}
    begun = clock.process_time()
    try:
        await harness.start()
        await SCRIPTS[case["kind"]](harness, case)
        result.update(passed=True, reason="")
    except CaseFailure as failure:
        result.update(passed=False, reason=str(failure))
    except CycleLimit as limit:
        result.update(passed=False, reason=str(limit), error="cycle limit")
    except HarnessError as error:
        result.update(passed=False, reason=str(error), error="harness")
    except Exception as error:
        result.update(passed=False, reason=f"{type(error).__name__}: {error}", error="crash")
    result.update(harness.verdict)
    result.update(expect=case.get("expect", "lock"), events_us=harness.times_us(), steps=harness.steps, ref_cycles=harness.ref_cycles,
                  div_edges=harness.div_edges, cpu_seconds=clock.process_time() - begun,
                  cal_fail=bool(harness.output("cal_fail")))
    if harness.trace is not None:
        result["trace"] = harness.trace
    Path(os.environ["NIARA_RESULT"]).write_text(json.dumps(result, indent=1))
    dut._log.info("%s: %s %s", case["name"], "PASS" if result["passed"] else "FAIL", result["reason"])

