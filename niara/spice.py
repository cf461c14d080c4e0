"""Running ngspice decks and reading what they wrote"""

import os
import re
import resource
import subprocess
import threading
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """A simulation that failed, aborted or left no data."""


# The retry guard (ngspice/retry_guard.c) prints this line when ngspice exits.
RESTARTS = re.compile(r"(?m)^retry_guard_restarts = (\d+)\s*$")
_restarts = {"count": 0}
_restarts_lock = threading.Lock()


def count_restarts(text, where="log"):
    """Add the retry guard's restart count in an ngspice log to this process's tally, and return it.

    Every ngspice run of the project loads the guard, so a log without its line is a run that did not
    load it (or ended before ngspice's exit), and fails.
    """
    found = RESTARTS.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{where}: the retry guard printed {len(found)} restart counts, not one; "
                              "is build/ngspice/retry_guard.osdi loaded after the kit's BSIM-CMG?")
    with _restarts_lock:
        _restarts["count"] += int(found[0])
    return int(found[0])


def cpu_line():
    """The bench's figure: user and system CPU seconds of the bench and every simulator it has run."""
    used = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))
    return f"bench_cpu_s = {used:.0f}"


def restarts_line():
    """The bench's figure: step attempts in which the retry guard acted, over all its ngspice runs."""
    with _restarts_lock:
        return f"retry_guard_restarts = {_restarts['count']}"


ROOT = Path(__file__).resolve().parent.parent
GUARD = ROOT / "build" / "ngspice" / "retry_guard.osdi"


def environment():
    """ngspice's environment: one thread, and a start file that loads the kit's BSIM-CMG and then the retry guard.

    Under signoff the start file is signoff's (SPICE_USERINIT_DIR), which loads both through the
    configuration's [spice] osdi. Outside signoff the project writes its own, in build/ngspice/init.
    """
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given:
        return dict(os.environ, OMP_NUM_THREADS="1")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for needed in (kit, GUARD):
        if not needed.exists():
            raise SimulationError(f"{needed} is missing; every ngspice run loads the kit's BSIM-CMG and the retry guard")
    folder = GUARD.parent / "init"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi '{kit}'",
             f"osdi '{GUARD}'"]
    start = folder / ".spiceinit"
    text = "\n".join(lines) + "\n"
    if not start.exists() or start.read_text() != text:
        spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        spare.write_text(text)
        os.replace(spare, start)
    return dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))


def run(deck_text, folder, name, minutes=None, rows=True):
    """Write the deck into folder, run ngspice on one thread, and return the log text.

    A run ends by its own stop time. minutes sets a wall-clock limit only where a caller asks for
    one; the bench's time-out in signoff catches a hang.

    ngspice can exit 0 after an aborted analysis, so the log must show the transient's data rows.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  env=environment(), timeout=None if minutes is None else minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    check_log(text, str(log), rows)
    count_restarts(text, str(log))
    return text


def run_op(deck_text, folder, name, minutes=None):
    """Run a deck whose only analysis is an operating point, and return the log text."""
    text = run(deck_text, folder, name, minutes, rows=False)
    if re.search(r"(?i)operating point .*failed|could not be simulated", text):
        raise SimulationError(f"{folder}/{name}.log: the operating point failed")
    return text


def check_log(text, where="log", rows=True):
    """Raise unless the log shows no error and, for a transient, a finished analysis."""
    for line in text.splitlines():
        if re.match(r"\s*(Error|.*\bfatal\b|doAnalyses: TRAN:  Timestep too small|.*simulation\(s\) aborted|"
                    r".*unable to find definition|.*unknown model)", line, re.I):
            raise SimulationError(f"{where}: {line.strip()}")
    if rows and not re.search(r"No\. of Data Rows\s*:\s*[1-9]", text):
        raise SimulationError(f"{where}: the analysis left no data rows")


def read_wrdata(path, names, least=2):
    """Columns of an ngspice wrdata file as a dict: 'time' plus one array for each name in order.

    wrdata writes each vector beside its own copy of the scale, so every copy must match the first.
    An operating point writes one row, so least can be 1.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    if path.stat().st_size == 0:
        raise SimulationError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < least:
        raise SimulationError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, expected "
                              f"{2 * len(names)} columns and at least {least} rows")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a non-finite value")
    if np.any(data[:, 0::2] != data[:, :1]):
        raise SimulationError(f"{path} does not share one scale column")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def read_raw_last(path):
    """Node voltages at the last point of an ASCII raw file, by node name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is not an ASCII raw file") from None
    values = [line.split()[-1] for line in lines[start:] if line.strip()]
    if len(values) < count or len(values) % count:
        raise SimulationError(f"{path} ends inside a point")
    last = values[-count:]
    found = {}
    for name, value in zip(names, last):
        name = name[2:-1] if name.startswith(("v(", "V(")) and name.endswith(")") else name
        found[name] = float(value)
    return found
