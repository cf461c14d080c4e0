"""The retry guard (ngspice/retry_guard.c) on short decks: a deck that stops without it runs through
with it, a deck on which it does not act gives byte-identical output with and without it, and it
fails the run where it cannot act."""

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from niara import spice

ROOT = Path(__file__).resolve().parent.parent
GUARD = ROOT / "build" / "ngspice" / "retry_guard.osdi"
CASE = ROOT / "tests" / "cases" / "retry_guard_stop.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7" / "models"


def start_file(folder, libraries):
    """A .spiceinit that loads the given OSDI libraries in order, as signoff writes one."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{library}'" for library in libraries]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(tmp_path, name, step, libraries):
    """Run the case deck at a step limit under a start file that loads libraries; return (exit, log, wave)."""
    init = start_file(tmp_path / f"init_{name}", libraries)
    work = tmp_path / f"run_{name}"
    work.mkdir()
    (work / "case.sp").write_text(CASE.read_text().replace("{models}", str(KIT / "ngspice")).replace("{step}", step))
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=work, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1"))
    return done.returncode, done.stdout + done.stderr, work / "wave.txt"


def crossings(wave):
    """Times at which v(c), the chain's last output, crosses mid-supply."""
    data = np.loadtxt(wave, skiprows=1)
    time, level = data[:, 0], data[:, 3] - 0.735 / 2
    at = np.where(level[:-1] * level[1:] < 0)[0]
    return time[at] - level[at] * (time[at + 1] - time[at]) / (level[at + 1] - level[at])


@pytest.fixture(scope="module")
def kit():
    library = KIT / "osdi" / "bsimcmg.osdi"
    assert library.exists(), f"the kit's BSIM-CMG is not at {library}"
    assert GUARD.exists(), f"{GUARD} is not built; run make"
    return library


def test_stopping_deck_runs_through_with_the_guard(tmp_path, kit):
    code, log, _ = run(tmp_path, "stock", "20p", [kit])
    assert code != 0 and "Timestep too small" in log, "the case no longer stops without the guard"
    code, log, wave = run(tmp_path, "guarded", "20p", [kit, GUARD])
    assert code == 0 and "Timestep too small" not in log, log[-2000:]
    assert spice.RESTARTS.findall(log) and int(spice.RESTARTS.findall(log)[0]) >= 1
    # the same edges, within a picosecond, as the deck at a 5 ps limit where the guard does not act
    _, _, fine = run(tmp_path, "fine", "5p", [kit, GUARD])
    guarded, reference = crossings(wave), crossings(fine)
    assert len(guarded) == len(reference) == 40
    assert np.max(np.abs(guarded - reference)) < 1e-12


def test_deck_where_it_does_not_act_is_byte_identical(tmp_path, kit):
    code, log, stock = run(tmp_path, "stock", "5p", [kit])
    assert code == 0 and "retry_guard_restarts" not in log
    code, log, guarded = run(tmp_path, "guarded", "5p", [kit, GUARD])
    assert code == 0 and spice.RESTARTS.findall(log) == ["0"]
    assert stock.read_bytes() == guarded.read_bytes()


def test_guard_without_the_kit_fails_the_run(tmp_path, kit):
    code, log, _ = run(tmp_path, "alone", "5p", [GUARD])
    assert code != 0
    assert "Error: retry guard: no bsimcmg_va descriptor is loaded" in log


def test_guard_fails_on_a_descriptor_layout_it_was_not_written_for(tmp_path, kit):
    # A made-up OSDI library, nokit, that names a bsimcmg_va descriptor in OSDI 0.3
    source = tmp_path / "nokit.c"
    source.write_text("#include <stdint.h>\n"
                      "const uint32_t OSDI_VERSION_MAJOR = 0, OSDI_VERSION_MINOR = 3, OSDI_NUM_DESCRIPTORS = 1;\n"
                      "const uint32_t OSDI_DESCRIPTOR_SIZE = 296;\n"
                      "struct { const char *name; char rest[288]; } OSDI_DESCRIPTORS[1] = {{\"bsimcmg_va\", {0}}};\n")
    library = tmp_path / "nokit.osdi"
    subprocess.run(["cc", "-shared", "-fPIC", "-o", str(library), str(source)], check=True)
    code, log, _ = run(tmp_path, "nokit", "5p", [library, GUARD])
    assert code != 0
    assert "Error: retry guard:" in log and "is OSDI 0.3" in log


def test_count_restarts_needs_one_line():
    assert spice.count_restarts("x\nretry_guard_restarts = 3\n") == 3
    with pytest.raises(spice.SimulationError):
        spice.count_restarts("no guard here\n")
    with pytest.raises(spice.SimulationError):
        spice.count_restarts("retry_guard_restarts = 1\nretry_guard_restarts = 2\n")
