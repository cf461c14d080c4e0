#!/usr/bin/env python3
"""Margin table of two runs"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    data = tomllib.loads(config.read_text())
    rows = {}
    for name in data.get("include", []):
        rows.update(rows_of(ROOT / name))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def figures(path):
    """Row and corner to value, from a values.csv that signoff writes."""
    table = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            corner = line["where"].replace("_", " ").split()[0]
            table[(line["row"], corner)] = float(line["value"])
    return table


def margin(row, value):
    """Distance to the nearer limit, in the row's unit; negative where the row fails."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"min {row['min']:g}"
    return f"max {row['max']:g}"


def rst_table(header, rows):
    """Print rows of strings as an rst simple table."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for row in rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    print(rule)


def cell(value):
    return "not measured" if value is None else f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(description="margins of every row in two runs, as an rst table")
    parser.add_argument("base", type=Path, help="values.csv of the first run")
    parser.add_argument("rerun", type=Path, help="values.csv of the second run")
    parser.add_argument("--labels", nargs=2, default=("first", "second"), help="column names of the two runs")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "niara.toml")
    parser.add_argument("--benches", default="", help="only the rows of these benches, with commas")
    args = parser.parse_args()

    rows = rows_of(args.config)
    print(f"reading {args.base} and {args.rerun}", file=sys.stderr, flush=True)
    base = figures(args.base)
    rerun = figures(args.rerun)
    benches = set(filter(None, args.benches.split(",")))

    # one line a row and corner that either run measured
    header = ("Row", "Corner", "Limit", f"{args.labels[0]}", f"{args.labels[1]}",
              f"Margin, {args.labels[0]}", f"Margin, {args.labels[1]}")
    lines = []
    for name, row in rows.items():
        if benches and row["figure"].split(".")[0] not in benches:
            continue
        if "min" not in row and "max" not in row:
            continue
        for corner in args.corners.split(","):
            first = base.get((name, corner))
            second = rerun.get((name, corner))
            if first is None and second is None:
                continue
            lines.append((name, corner, limit_text(row), cell(first), cell(second),
                          cell(None if first is None else margin(row, first)),
                          cell(None if second is None else margin(row, second))))

    print(f".. Written by tools/margins.py from {args.base} and {args.rerun}.")
    print()
    rst_table(header, lines)


if __name__ == "__main__":
    main()
