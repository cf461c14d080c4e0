"""Seeded threshold mismatch for decks"""

import math
import re
from pathlib import Path

import numpy as np

from niara import model

FINS = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.I)
MULTIPLIER = re.compile(r"\bm\s*=\s*(\d+)\b", re.I)
OFFSET = re.compile(r"\bdelvtrand\s*=", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*$", re.I)


class DeckError(ValueError):
    """A deck whose devices can't all be given their own draw."""


def logical_lines(text):
    """Lines with their continuations ('+') joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def inline(text, folder=".", keep=()):
    """Text with each .include replaced by the file it names, except the paths in keep (the model header).

    Nested includes are opened as well. A relative path is taken from folder, then from the including file.
    """
    kept = {str(Path(path).resolve()) for path in keep}

    def expand(source, base, chain):
        out = []
        for line in source.splitlines():
            found = INCLUDE.match(line)
            if not found:
                out.append(line)
                continue
            name = next(group for group in found.groups() if group)
            path = Path(name) if Path(name).is_absolute() else Path(base) / name
            if str(path.resolve()) in kept:
                out.append(line)
                continue
            if not path.exists():
                raise DeckError(f"{name} is included but does not exist")
            if path.resolve() in chain:
                raise DeckError(f"{name} includes itself")
            out.append(f"* from {name}")
            out += expand(path.read_text(errors="replace"), path.parent, chain | {path.resolve()})
        return out

    return "\n".join(expand(text, folder, frozenset())) + "\n"


def _instance_target(line):
    # the subcircuit name is the last token before the parameters
    found = MULTIPLIER.search(line)
    if found and int(found.group(1)) != 1:
        raise DeckError(f"instance with a multiplier would share its draws: {line.strip()}")
    tokens = [token for token in line.split() if "=" not in token and token.lower() != "params:"]
    if len(tokens) < 2:
        raise DeckError(f"instance line names no subcircuit: {line.strip()}")
    return tokens[-1].lower()


def _split(lines):
    """Top-level lines, and the body and header of each subcircuit by lower-case name."""
    top, blocks, current = [], {}, None
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if current is not None:
                raise DeckError(f"subcircuit {line.split()[1]} is defined inside {current}")
            current = line.split()[1].lower()
            if current in blocks:
                raise DeckError(f"subcircuit {current} is defined twice")
            blocks[current] = (line, [])
        elif word == ".ends":
            if current is None:
                raise DeckError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            blocks[current][1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise DeckError(f"subcircuit {current} has no .ends")
    return top, blocks


def _is_finfet(line):
    return line[:1].lower() == "n" and re.search(r"\bnfin\b", line, re.I) is not None


def _is_instance(line):
    return line[:1].lower() == "x"


def _fins(line):
    if OFFSET.search(line):
        raise DeckError(f"device already has a delvtrand: {line.strip()}")
    fins = FINS.search(line)
    if not fins:
        raise DeckError(f"device fin count is not a number: {line.strip()}")
    fins = int(fins.group(1))
    found = MULTIPLIER.search(line)
    count = fins * (int(found.group(1)) if found else 1)
    if count < 1:
        raise DeckError(f"device has no fins: {line.strip()}")
    return count


def vary(text, seed, sigvt, title=True):
    """Deck text with delvtrand on every FinFET line, drawn with sigma sigvt / sqrt(fins).

    Every instance of a subcircuit gets its own renamed copy (NAME__1, NAME__2 and so on)
    holding its own draws, so that two instances of one leaf never share an offset. Node
    and device paths such as v(xdut.xs1.n3) are those of the deck as given, because only
    the subcircuit names change. The draws are taken from numpy's default_rng(seed) in
    the order of the devices in the deck, depth first through the instances, so the same
    seed on the same deck gives the same offsets.

    Every subcircuit that an instance names must be defined in the text: inline the
    netlists first. The original definitions are left out of the result. The first line is
    kept as the deck's title unless title is false.
    """
    if not sigvt >= 0:
        raise DeckError(f"sigvt {sigvt!r} is not a threshold offset")
    generator = np.random.default_rng(seed)
    lines = logical_lines(text)
    head, lines = (lines[:1], lines[1:]) if title and lines else ([], lines)
    top, blocks = _split(lines)
    copies = []
    count = {"copies": 0, "devices": 0}
    control = False

    def offset(line):
        sigma = sigvt / math.sqrt(_fins(line))
        count["devices"] += 1
        return f"{line.rstrip()} delvtrand={generator.normal(0.0, sigma):.6e}"

    def copy(line, stack):
        name = _instance_target(line)
        if name not in blocks:
            raise DeckError(f"instance names subcircuit {name}, which the deck does not define: {line.strip()}")
        if name in stack:
            raise DeckError(f"subcircuit {name} instantiates itself")
        count["copies"] += 1
        renamed = f"{name}__{count['copies']}"
        header, body = blocks[name]
        words = header.split()
        lines = [" ".join([words[0], renamed] + words[2:])]
        for inner in body:
            if _is_finfet(inner):
                lines.append(offset(inner))
            elif _is_instance(inner):
                lines.append(copy(inner, stack | {name}))
            else:
                lines.append(inner)
        lines.append(f".ends {renamed}")
        copies.append("\n".join(lines))
        return _rename(line, renamed)

    out = list(head)
    for line in top:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        if control or word in (".endc", ".end"):
            out.append(line)
        elif _is_finfet(line):
            out.append(offset(line))
        elif _is_instance(line):
            out.append(copy(line, frozenset()))
        else:
            out.append(line)
    if count["devices"] == 0:
        raise DeckError("the deck holds no FinFET to vary")

    # put the copies ahead of the control block and .end
    cut = next((index for index, line in enumerate(out)
                if line.split() and line.split()[0].lower() in (".control", ".end")), len(out))
    return "\n".join(out[:cut] + copies + out[cut:]) + "\n"


def _rename(line, renamed):
    tokens = line.split()
    for index in range(len(tokens) - 1, 0, -1):
        if "=" not in tokens[index] and tokens[index].lower() != "params:":
            tokens[index] = renamed
            return " ".join(tokens)
    raise DeckError(f"instance line names no subcircuit: {line.strip()}")


def offsets(text, title=True):
    """Each FinFET of a varied deck by its path (xdut.xs1.n3, lower case): (fins, delvtrand)."""
    lines = logical_lines(text)
    top, blocks = _split(lines[1:] if title else lines)
    found = {}

    def walk(lines, prefix, stack):
        for line in lines:
            if _is_finfet(line):
                value = re.search(r"\bdelvtrand\s*=\s*(\S+)", line, re.I)
                if not value:
                    raise DeckError(f"device has no delvtrand: {line.strip()}")
                found[prefix + line.split()[0].lower()] = (_fins(line.replace(value.group(0), "")),
                                                           float(value.group(1)))
            elif _is_instance(line):
                name = _instance_target(line)
                if name not in blocks or name in stack:
                    raise DeckError(f"instance names subcircuit {name}, which is missing or recursive")
                walk(blocks[name][1], prefix + line.split()[0].lower() + ".", stack | {name})

    control = False
    body = []
    for line in top:
        word = line.split()[0].lower() if line.split() else ""
        control = (control or word == ".control") and word != ".endc"
        if not control and word != ".endc":
            body.append(line)
    walk(body, "", frozenset())
    return found


# figures over the seeds
UNITS = ("_ps", "_pct", "_fc", "_dbc", "_mv", "_ua")


def _named(name, part):
    for unit in UNITS:
        if name.endswith(unit):
            return f"{name[:-len(unit)]}_{part}{unit}"
    return f"{name}_{part}"


def summary(results, worst):
    """Figures over the seeds: the worst of each, then its mean and standard deviation.

    results holds one dict a seed. worst maps each name to how its worst is taken: "magnitude"
    (largest absolute value), "highest", or "both" (the lowest and the highest, as NAME_min and
    NAME_max with the unit kept last).
    """
    if not results:
        raise ValueError("no seed gave figures")
    figures = {"seeds": len(results)}
    for name, kind in worst.items():
        values = [result.get(name) for result in results]
        if any(value is None for value in values):
            raise ValueError(f"a seed gave no {name}")
        values = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"a seed gave a non-finite {name}")
        if kind == "magnitude":
            figures[name] = float(np.max(np.abs(values)))
        elif kind == "highest":
            figures[name] = float(np.max(values))
        elif kind == "both":
            figures[_named(name, "min")] = float(np.min(values))
            figures[_named(name, "max")] = float(np.max(values))
        else:
            raise ValueError(f"{kind} is not a way to take the worst of {name}")
        figures[_named(name, "mean")] = float(np.mean(values))
        figures[_named(name, "std")] = float(np.std(values, ddof=1)) if values.size > 1 else 0.0
    return figures


def reference_spur(fit, band, vctrl, error, harmonics=8, points=8192, settle=40):
    """Largest reference spur (dBc, harmonic) of the loop parked at a static phase error, from the model's filter.

    Each reference cycle repeats the model's lock cycle: the leading pump alone for |error|, both pumps
    for t_rst, the lock charge at the reset, and the leakage between, the tracking pulses ending at the
    window. The filter runs settle cycles to its periodic state, and the last cycle's vctrl gives each
    harmonic k a phase tone of K_vco V_k / (k f_ref) radians peak, two sidebands of half that.
    """
    period = 1 / fit.f_ref
    up, dn = fit.pump(vctrl)
    lead = abs(error)
    window = fit.window(band, vctrl)
    first = up if error > 0 else -dn
    both = min(lead + fit.t_rst, window)
    kick = fit.lock_charge if lead + fit.t_rst <= window else 0.0
    if lead >= period / 2:
        raise model.ModelError(f"a static error of {error:g} s is not a locked loop")
    segments = [(0.0, min(lead, window), first, 0.0),
                (min(lead, window), max(0.0, both - lead), up - dn, kick),
                (both, period - both, 0.0, 0.0)]
    filt = model.Filter(fit.r, fit.c1, fit.c2)
    kvco = fit.gain(band, vctrl)

    def cycle(state, times=None):
        samples = []
        for start, span, current, charge in segments:
            current = current + fit.leakage
            if times is not None:
                inside = times[(times >= start) & (times < start + span)]
                samples += [filt.vctrl_at(*state, current, t - start) for t in inside]
            state = filt.step(*state, current, span)
            state = (state[0] + charge / fit.c2, state[1])
        return state, np.array(samples)

    state = (float(vctrl), float(vctrl))
    for _ in range(settle):
        state, _ = cycle(state)
    times = np.arange(points) * period / points
    end, voltage = cycle(state, times)
    if voltage.size != points:
        raise model.ModelError("the spur's cycle lost samples")

    # remove the drift of a cycle whose net charge is not exactly zero
    voltage = voltage - (end[0] - state[0]) * times / period
    spectrum = 2 * np.abs(np.fft.rfft(voltage)) / points
    levels = [(20 * math.log10(max(kvco * spectrum[k] / (k * fit.f_ref), 1e-15) / 2), k)
              for k in range(1, harmonics + 1)]
    return max(levels)
