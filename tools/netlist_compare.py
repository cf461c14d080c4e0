#!/usr/bin/env python3
"""Device-for-device netlist comparison"""

import argparse
import hashlib
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PINS = {"n": 4, "m": 4, "c": 2, "r": 2, "x": None}


def read_subckts(paths):
    """Subcircuit name to (ports, lines) over every file given."""
    subckts = {}
    for path in paths:
        current = None
        text = Path(path).read_text().replace("\n+", " ")
        for raw in text.splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subckts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                current = None
            elif current and not head.startswith("."):
                subckts[current][1].append(words)
    return subckts


def flatten(subckts, name, nets=None, path=""):
    """Every device of a subcircuit, its nets named from the top; internal nets keep their path."""
    ports, lines = subckts[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in lines:
        kind = words[0][0].lower()
        kind = "n" if kind == "m" else kind
        if kind == "x":
            cell = next(word for word in reversed(words[1:]) if "=" not in word).lower()
            pins = [word for word in words[1:] if "=" not in word][:-1]
            inner = subckts[cell][0]
            if len(pins) != len(inner):
                raise SystemExit(f"{path}{words[0]}: {len(pins)} pins against {len(inner)} of {cell}")
            mapping = {port: nets.get(pin.lower(), f"{path}{pin.lower()}") for port, pin in zip(inner, pins)}
            devices += flatten(subckts, cell, mapping, f"{path}{words[0].lower()}.")
            continue
        count = PINS.get(kind)
        if count is None:
            raise SystemExit(f"unknown device {words[0]} in {name}")
        pins = [nets.get(pin.lower(), f"{path}{pin.lower()}") for pin in words[1:1 + count]]
        rest = [word.lower() for word in words[1 + count:]]
        devices.append({"kind": kind, "name": path + words[0], "pins": pins, "value": tuple(rest)})
    return devices


def signature(device):
    return (device["kind"],) + device["value"]


def roles(device):
    """Pin roles, with drain and source (and a two-terminal part's ends) interchangeable."""
    if device["kind"] == "n":
        return [("ds", device["pins"][0]), ("g", device["pins"][1]), ("ds", device["pins"][2]),
                ("b", device["pins"][3])]
    return [("end", pin) for pin in device["pins"]]


def digest(*parts):
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def colours(devices, ports, rounds=12):
    """Net classes by repeated refinement over the devices around each net, ports named."""
    nets = {pin for device in devices for pin in device["pins"]}
    colour = {net: digest("port", net) if net in ports else digest("net") for net in nets}
    for _ in range(rounds):
        seen = {net: [] for net in nets}
        for device in devices:
            around = roles(device)
            for role, net in around:
                others = sorted((other_role, colour[other]) for other_role, other in around)
                seen[net].append((signature(device), role, tuple(others)))
        colour = {net: digest(colour[net], tuple(sorted(seen[net]))) for net in nets}
    return colour


def canonical(devices, colour):
    return Counter((signature(device), tuple(sorted((role, colour[net]) for role, net in roles(device))))
                   for device in devices)


def main():
    parser = argparse.ArgumentParser(description="compare two netlists of one cell device for device")
    parser.add_argument("cell")
    parser.add_argument("--old", nargs="+", type=Path, required=True, help="netlist files of the old form")
    parser.add_argument("--new", nargs="+", type=Path, required=True, help="netlist files of the new form")
    args = parser.parse_args()

    forms = {}
    for label, paths in (("old", args.old), ("new", args.new)):
        subckts = read_subckts(paths)
        if args.cell not in subckts:
            raise SystemExit(f"{args.cell} is not in the {label} netlists")
        forms[label] = (subckts[args.cell][0], flatten(subckts, args.cell))
        print(f"{label}: {len(forms[label][1])} devices", flush=True)

    old_ports, old_devices = forms["old"]
    new_ports, new_devices = forms["new"]
    if sorted(old_ports) != sorted(new_ports):
        print(f"{args.cell}: ports differ: {old_ports} against {new_ports}")
        sys.exit(1)

    # compare by structure, so that device and internal net names may differ
    ports = set(old_ports)
    old_count = canonical(old_devices, colours(old_devices, ports))
    new_count = canonical(new_devices, colours(new_devices, ports))
    if old_count == new_count:
        print(f"{args.cell}: equal, {len(old_devices)} devices")
        return
    # name what differs: devices first, then wiring
    old_parts = Counter(signature(device) for device in old_devices)
    new_parts = Counter(signature(device) for device in new_devices)
    if old_parts != new_parts:
        print(f"{args.cell}: differs in its devices")
        for sign, number in sorted((old_parts - new_parts).items()):
            print(f"  only in old: {number} x {' '.join(sign)}")
        for sign, number in sorted((new_parts - old_parts).items()):
            print(f"  only in new: {number} x {' '.join(sign)}")
    else:
        old_near = canonical(old_devices, colours(old_devices, ports, rounds=1))
        new_near = canonical(new_devices, colours(new_devices, ports, rounds=1))
        print(f"{args.cell}: same devices, wired differently")
        for (sign, _), number in sorted((old_near - new_near).items()):
            print(f"  wired otherwise in new: {number} x {' '.join(sign)}")
    sys.exit(1)


if __name__ == "__main__":
    main()
