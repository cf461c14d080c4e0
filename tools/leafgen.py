#!/usr/bin/env python3
# Leaf schematic generator

import argparse
import ast
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ROOT / "xschem" / "leaves"
SCHEMATICS = ROOT / "xschem"

HEADER = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
SUPPLIES = ("vdd", "vss")
PIN_SYMBOLS = {"in": "ipin", "out": "opin", "io": "iopin"}
TRANSISTORS = tuple(f"{polarity}fet_{flavour}" for polarity in "np" for flavour in ("lvt", "rvt", "slvt"))
PASSIVES = {"res": "R", "capa": "C"}
FIELDS = ("title", "ports", "parts", "wire_prefix", "wire_load")
OPTIONAL = ("notes", "wire_first")

NET = re.compile(r"[a-z_][a-z0-9_]*\Z")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
LENGTH = re.compile(r"\d+n\Z")
VALUE = re.compile(r"[A-Za-z0-9_.*/+-]+\Z")

COLUMNS, PITCH_X, PITCH_Y = 5, 600, 250
WIRE_COLUMNS, WIRE_PITCH = 10, 120


class LeafError(ValueError):
    """A leaf description that can't give a schematic."""


def load(path):
    """Read a description file, which must hold nothing but assignments of literals."""
    path = Path(path)
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, SyntaxError) as error:
        raise LeafError(f"{path}: {error}") from None
    leaf = {}
    for statement in tree.body:
        if not (isinstance(statement, ast.Assign) and len(statement.targets) == 1
                and isinstance(statement.targets[0], ast.Name)):
            raise LeafError(f"{path}:{statement.lineno}: only NAME = literal is allowed")
        try:
            leaf[statement.targets[0].id] = ast.literal_eval(statement.value)
        except (ValueError, TypeError, SyntaxError):
            raise LeafError(f"{path}:{statement.lineno}: value is not a plain literal") from None
    return leaf


def text(value, where):
    if not isinstance(value, str) or any(mark in value for mark in "{}\\\n"):
        raise LeafError(f"{where}: text must be a string without braces, backslashes or newlines")
    return value


def net(value, where):
    if not isinstance(value, str) or not NET.match(value):
        raise LeafError(f"{where}: {value!r} is not a net name")
    return value


def check(leaf, name):
    """Validate a loaded description and return the nets it uses, in order of first use."""
    unknown = set(leaf) - set(FIELDS) - set(OPTIONAL)
    missing = [field for field in FIELDS if field not in leaf]
    if unknown or missing:
        raise LeafError(f"{name}: unknown fields {sorted(unknown)}, missing fields {missing}")
    for field in ("ports", "parts", "wire_load", "notes"):
        if not isinstance(leaf.get(field, []), list):
            raise LeafError(f"{name}: {field} must be a list")
    text(leaf["title"], f"{name} title")
    for note in leaf.get("notes", []):
        text(note, f"{name} note")

    # ports
    nets = []
    seen = set()
    for index, port in enumerate(leaf["ports"]):
        where = f"{name} port {index + 1}"
        if not (isinstance(port, tuple) and len(port) == 2 and port[0] in PIN_SYMBOLS):
            raise LeafError(f"{where}: expected (in|out|io, net), got {port!r}")
        if net(port[1], where) in seen:
            raise LeafError(f"{where}: {port[1]} is listed twice")
        seen.add(port[1])
        nets.append(port[1])

    # parts
    names = set()
    for part in leaf["parts"]:
        where = f"{name} part {part!r}"
        if not isinstance(part, tuple) or len(part) < 2:
            raise LeafError(f"{where}: expected a tuple starting with name and kind")
        instance, kind = part[0], part[1]
        if not isinstance(instance, str) or not NAME.match(instance) or instance in names:
            raise LeafError(f"{where}: instance name missing, malformed or used twice")
        names.add(instance)
        if kind in TRANSISTORS:
            if len(part) != 8:
                raise LeafError(f"{where}: expected name, kind, drain, gate, source, nfin, l, reason")
            _, _, drain, gate, source, nfin, length, reason = part
            if not instance.startswith("N"):
                raise LeafError(f"{where}: transistor names start with N")
            if not (isinstance(nfin, int) and not isinstance(nfin, bool) and nfin > 0):
                raise LeafError(f"{where}: nfin must be a positive integer")
            if not (isinstance(length, str) and LENGTH.match(length) and int(length[:-1]) >= 21):
                raise LeafError(f"{where}: l must be a length of at least 21n")
            if not text(reason, where):
                raise LeafError(f"{where}: every transistor needs a reason")
            terminals = (drain, gate, source)
        elif kind in PASSIVES:
            if len(part) != 6:
                raise LeafError(f"{where}: expected name, kind, p, n, value, reason")
            _, _, plus, minus, value, reason = part
            if not instance.startswith(PASSIVES[kind]):
                raise LeafError(f"{where}: {kind} names start with {PASSIVES[kind]}")
            if not (isinstance(value, str) and VALUE.match(value)):
                raise LeafError(f"{where}: value must be an expression such as 5k*rscale")
            text(reason, where)
            terminals = (plus, minus)
        else:
            raise LeafError(f"{where}: kind must be one of {TRANSISTORS + tuple(PASSIVES)}")
        for terminal in terminals:
            if net(terminal, where) not in seen:
                seen.add(terminal)
                nets.append(terminal)

    # wire loads
    prefix = leaf["wire_prefix"]
    if not (isinstance(prefix, str) and NAME.match(prefix) and prefix.startswith("C")):
        raise LeafError(f"{name}: wire_prefix must be a capacitor name prefix such as CW")
    loads = leaf["wire_load"]
    local = [item for item in nets if item not in SUPPLIES]
    for item in loads:
        net(item, f"{name} wire_load")
    if sorted(loads) != sorted(local):
        raise LeafError(f"{name}: wire_load must list every local net once, "
                        f"missing {sorted(set(local) - set(loads))}, "
                        f"extra {sorted(set(loads) - set(local))}, "
                        f"repeated {sorted({item for item in loads if loads.count(item) > 1})}")
    first = leaf.get("wire_first", 1)
    if not (isinstance(first, int) and not isinstance(first, bool) and first > 0):
        raise LeafError(f"{name}: wire_first must be a positive integer")
    clashes = {f"{prefix}{first + index}" for index in range(len(loads))} & names
    if clashes:
        raise LeafError(f"{name}: wire loads would reuse the names {sorted(clashes)}")
    return nets


class Sheet:
    def __init__(self):
        self.lines = list(HEADER)
        self.labels = 0

    def text(self, value, x, y, size=0.2):
        self.lines.append(f"T {{{value}}} {x} {y} 0 0 {size} {size} {{}}")

    def symbol(self, symbol, x, y, attributes):
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")

    def label(self, x, y, value):
        self.labels += 1
        self.symbol("lab_pin", x, y, f"name=l{self.labels} lab={value}")


def render(leaf, name):
    """Return the .sch text of one leaf."""
    check(leaf, name)
    sheet = Sheet()

    # title and notes
    sheet.text(leaf["title"], -400, -400, 0.5)
    sheet.text(f"Generated by tools/leafgen.py from xschem/leaves/{name}.py. "
               "Do not edit by hand, edit the description and run make schematics.", -400, -320, 0.3)
    for index, note in enumerate(leaf.get("notes", [])):
        sheet.text(note, -400, -260 + 40 * index)

    # pins in port order
    for index, (direction, port) in enumerate(leaf["ports"]):
        sheet.symbol(PIN_SYMBOLS[direction], -400, 50 * index, f"name=p{index + 1} lab={port}")

    # parts in netlist order
    for index, part in enumerate(leaf["parts"]):
        x = PITCH_X * (index % COLUMNS)
        y = PITCH_Y * (index // COLUMNS)
        instance, kind = part[0], part[1]
        if kind in TRANSISTORS:
            drain, gate, source, nfin, length, reason = part[2:]
            sheet.symbol(f"asap7/{kind}", x, y, f"name={instance} nfin={nfin} l={length}")
            sheet.label(x + 20, y - 30, drain)
            sheet.label(x - 20, y, gate)
            sheet.label(x + 20, y + 30, source)
            sheet.label(x + 20, y, "vss" if kind.startswith("n") else "vdd")
            sheet.text(reason, x + 40, y - 60)
        else:
            plus, minus, value, reason = part[2:]
            sheet.symbol(kind, x, y, f"name={instance} value=\\{{{value}\\}} m=1")
            sheet.label(x, y - 30, plus)
            sheet.label(x, y + 30, minus)
            if reason:
                sheet.text(reason, x + 30, y - 60)

    # wire load on every local net
    first = leaf.get("wire_first", 1)
    top = PITCH_Y * ((len(leaf["parts"]) - 1) // COLUMNS + 2)
    sheet.text("wire load on every local net", 0, top - 60)
    for index, item in enumerate(leaf["wire_load"]):
        x = WIRE_PITCH * (index % WIRE_COLUMNS)
        y = top + WIRE_PITCH * (index // WIRE_COLUMNS)
        sheet.symbol("capa", x, y, f"name={leaf['wire_prefix']}{first + index} value=\\{{cwire\\}} m=1")
        sheet.label(x, y - 30, item)
        sheet.label(x, y + 30, "vss")
    return "\n".join(sheet.lines) + "\n"


def generate(description, folder):
    """Write <folder>/<leaf>.sch from one description file and return its path."""
    description = Path(description)
    name = description.stem
    target = Path(folder) / f"{name}.sch"
    target.write_text(render(load(description), name))
    return target


def descriptions():
    return sorted(LEAVES.glob("*.py"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write xschem leaves from xschem/leaves/*.py.")
    parser.add_argument("leaves", nargs="*", help="leaf names (default: every description)")
    parser.add_argument("--out", default=SCHEMATICS, help="output folder (default: xschem/)")
    options = parser.parse_args(argv)

    paths = [LEAVES / f"{leaf}.py" for leaf in options.leaves] or descriptions()
    Path(options.out).mkdir(parents=True, exist_ok=True)
    for path in paths:
        try:
            target = generate(path, options.out)
        except LeafError as error:
            print(f"leafgen: {error}", file=sys.stderr)
            return 1
        print(f"leafgen: {path.relative_to(ROOT)} -> {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
