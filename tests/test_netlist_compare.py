# Netlist comparison tests

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "netlist_compare.py"

FLAT = """.subckt inv2 a y vdd vss
N1 m a vdd vdd pmos_lvt nfin=2 l=21n
N2 m a vss vss nmos_lvt nfin=2 l=21n
N3 y m vdd vdd pmos_lvt nfin=4 l=21n
N4 y m vss vss nmos_lvt nfin=4 l=21n
C1 m vss {cwire} m=1
.ends
"""

SPLIT = """.subckt stage a y vdd vss
MP1 y a vdd vdd pmos_lvt nfin={fins} l=21n
MN1 y a vss vss nmos_lvt nfin={fins} l=21n
.ends
.subckt inv2 a y vdd vss
x1 a mid vdd vss stage_2
x2 mid y vdd vss stage_4
C9 mid vss {cwire} m=1
.ends
"""


def compare(tmp_path, old, new):
    (tmp_path / "old.sp").write_text(old)
    (tmp_path / "new.sp").write_text(new)
    return subprocess.run([sys.executable, str(TOOL), "inv2", "--old", str(tmp_path / "old.sp"),
                           "--new", str(tmp_path / "new.sp")], capture_output=True, text=True)


def split(first, second):
    text = SPLIT.replace("x1 a mid vdd vss stage_2", f"x1 a mid vdd vss stage_{first}")
    text = text.replace("x2 mid y vdd vss stage_4", f"x2 mid y vdd vss stage_{second}")
    cells = "".join(SPLIT.split(".subckt inv2")[0].replace("stage a", f"stage_{fins} a").format(fins=fins)
                    for fins in sorted({first, second}))
    return cells + ".subckt inv2" + text.split(".subckt inv2")[1]


def test_split_form_equals_flat(tmp_path):
    result = compare(tmp_path, FLAT, split(2, 4))
    assert result.returncode == 0, result.stdout
    assert "equal, 5 devices" in result.stdout


def test_changed_size_is_named(tmp_path):
    result = compare(tmp_path, FLAT, split(2, 3))
    assert result.returncode == 1
    assert "only in new: 2 x n" not in result.stdout
    assert "nfin=3" in result.stdout


def test_swapped_stages_differ(tmp_path):
    result = compare(tmp_path, FLAT, split(4, 2))
    assert result.returncode == 1
    assert "wired differently" in result.stdout
