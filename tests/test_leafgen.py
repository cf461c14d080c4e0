"""Tests of the leaf schematic generator"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("leafgen", ROOT / "tools" / "leafgen.py")
leafgen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leafgen)

LEAVES = [path.stem for path in leafgen.descriptions()]
VALID = '''
title = "Inverter"
ports = [("in", "a"), ("out", "y"), ("io", "vdd"), ("io", "vss")]
parts = [
    ("N1", "pfet_lvt", "y", "a", "vdd", 3, "21n", "3 fins: rise matches fall"),
    ("N2", "nfet_lvt", "y", "a", "vss", 2, "21n", "2 fins"),
    ("R1", "res", "y", "z", "5k*rscale", ""),
]
wire_prefix = "CW"
wire_load = ["a", "y", "z"]
'''


def write(folder, body, name="inv"):
    path = folder / f"{name}.py"
    path.write_text(body)
    return path


def test_every_generated_leaf_has_a_description():
    assert {"chargepump", "loop_filter", "bias", "outbuf", "clkgate",
            "pfd_core", "pfd_window", "ring_stage", "band_bank", "ring_bias",
            "div23", "mmd_ext", "mmd_inbuf", "mmd_outbuf", "mmd_retime"} <= set(LEAVES)


@pytest.mark.parametrize("leaf", LEAVES)
def test_committed_schematic_matches_its_description(leaf, tmp_path):
    target = leafgen.generate(leafgen.LEAVES / f"{leaf}.py", tmp_path)
    committed = (leafgen.SCHEMATICS / f"{leaf}.sch").read_text()
    assert target.read_text() == committed, f"xschem/{leaf}.sch is stale, run make schematics"
    assert f"from xschem/leaves/{leaf}.py" in committed.splitlines()[7]


def test_valid_description_gives_the_expected_lines(tmp_path):
    text = leafgen.generate(write(tmp_path, VALID), tmp_path).read_text()
    assert "C {asap7/pfet_lvt.sym} 0 0 0 0 {name=N1 nfin=3 l=21n}" in text
    assert "C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}" in text
    assert "{name=R1 value=\\{5k*rscale\\} m=1}" in text
    assert "{name=CW3 value=\\{cwire\\} m=1}" in text
    pins = [line.split("lab=")[1].rstrip("}") for line in text.splitlines() if "pin.sym} -400" in line]
    assert pins == ["a", "y", "vdd", "vss"]


@pytest.mark.parametrize("old, new", [
    ('"N2", "nfet_lvt"', '"N2", "nfet_xvt"'),
    ('"N2", "nfet_lvt"', '"N1", "nfet_lvt"'),
    ('"N2", "nfet_lvt"', '"M2", "nfet_lvt"'),
    ('3, "21n"', '0, "21n"'),
    ('3, "21n"', '3.5, "21n"'),
    ('3, "21n"', '3, "14n"'),
    ('"2 fins"', '""'),
    ('"2 fins"', '"2 {fins}"'),
    ('"5k*rscale", ""', '"5k * rscale", ""'),
    ('"5k*rscale", ""', '""'),
    ('("in", "a")', '("input", "a")'),
    ('["a", "y", "z"]', '["a", "y"]'),
    ('["a", "y", "z"]', '["a", "y", "z", "z"]'),
    ('["a", "y", "z"]', '["a", "y", "z", "q"]'),
    ('wire_prefix = "CW"', 'wire_prefix = "N"'),
    ('wire_prefix = "CW"', 'wire_prefix = "R"'),
    ('wire_prefix = "CW"', ''),
    ('wire_prefix = "CW"', 'wire_prefix = "CW"\nwire_first = 0'),
    ('wire_prefix = "CW"', 'wire_prefix = "CW"\nwire_first = "9"'),
    ('wire_prefix = "CW"', 'wire_prefix = "CW"\nwire_first = True'),
    ('title = "Inverter"', 'title = "Inverter"\nsize = 2'),
    ('title = "Inverter"', 'title = str(2)'),
    ('title = "Inverter"', 'import os'),
    ('parts = [', 'parts = [[[]'),
    ('ports = [("in", "a"), ("out", "y"), ("io", "vdd"), ("io", "vss")]', 'ports = 5'),
])
def test_garbled_description_raises(old, new, tmp_path):
    assert VALID.count(old) == 1
    path = write(tmp_path, VALID.replace(old, new))
    with pytest.raises(leafgen.LeafError):
        leafgen.generate(path, tmp_path)
    assert not (tmp_path / "inv.sch").exists()


def test_wire_names_must_not_clash_with_parts(tmp_path):
    path = write(tmp_path, VALID.replace('wire_prefix = "CW"', 'wire_prefix = "C"')
                 .replace('("R1", "res", "y", "z", "5k*rscale", "")',
                          '("C2", "capa", "y", "z", "1p*cscale", "")'))
    with pytest.raises(leafgen.LeafError, match="C2"):
        leafgen.generate(path, tmp_path)


def test_wire_first_moves_the_wire_names_past_the_parts(tmp_path):
    path = write(tmp_path, VALID.replace('wire_prefix = "CW"', 'wire_prefix = "C"\nwire_first = 3')
                 .replace('("R1", "res", "y", "z", "5k*rscale", "")',
                          '("C2", "capa", "y", "z", "1p*cscale", "")'))
    text = leafgen.generate(path, tmp_path).read_text()
    names = [line.split("name=")[1].split()[0] for line in text.splitlines() if "capa.sym" in line]
    assert names == ["C2", "C3", "C4", "C5"]


def test_missing_description_raises(tmp_path):
    with pytest.raises(leafgen.LeafError):
        leafgen.generate(tmp_path / "absent.py", tmp_path)
