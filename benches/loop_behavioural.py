#!/usr/bin/env python3
"""Behavioural loop closure"""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from niara import loop_measure, spice  # noqa: E402


def main():
    folder = Path(tempfile.mkdtemp(prefix="loop_behavioural_"))
    print(f"behavioural loop in {folder}", flush=True)
    spice.run((ROOT / "benches" / "loop_behavioural.sp").read_text(), folder, "loop_behavioural")
    waves = spice.read_wrdata(folder / "loop_behavioural.txt", ("ref", "div", "vctrl"))
    reference = loop_measure.crossings(waves["time"], waves["ref"], 0.35)
    divider = loop_measure.crossings(waves["time"], waves["div"], 0.35)
    errors = loop_measure.phase_errors(reference, divider)
    print("phase error by cycle (ps): " + " ".join(f"{1e12 * error:.1f}" for error in errors))
    settle = loop_measure.settle_cycles(errors, 20e-12)
    if settle is None:
        sys.exit("behavioural loop: never settled below 20 ps")
    print(f"settle_cycles = {settle}")
    print(spice.restarts_line())


if __name__ == "__main__":
    main()
