"""Logic bench figures from Icarus output"""

import math
import re

SUMMARY = re.compile(r"^\s*(\S+) passed, (\S+) failed\s*$")
FIGURE = re.compile(r"^\s*(\w+) = (.*?)\s*$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


class MeasureError(ValueError):
    """Bench output that can't give the figure asked for."""


def summary(text):
    """Passed and failed counts from the last line a bench printed.

    The simulator's own note of where $finish was called may follow the count.
    """
    lines = [line for line in text.splitlines() if line.strip() and not FINISH.match(line)]
    if not lines:
        raise MeasureError("the bench printed nothing")
    found = SUMMARY.match(lines[-1])
    if not found:
        raise MeasureError(f"the last line is not a pass and fail count: {lines[-1]!r}")
    try:
        passed, failed = (int(value) for value in found.groups())
    except ValueError:
        raise MeasureError(f"garbled count: {lines[-1]!r}") from None
    if passed < 0 or failed < 0:
        raise MeasureError(f"negative count: {lines[-1]!r}")
    return passed, failed


def failures(text, returncode=0, timed_out=False):
    """Failed checks of one bench run, at least one when the run itself went wrong.

    A crash, a time-out, a missing or garbled count, or a bench that checked
    nothing counts as one failure on top of any failed checks it did report.
    Returns (failures, reason), where reason is empty for a clean run.
    """
    try:
        passed, failed = summary(text)
    except MeasureError as error:
        reasons = [str(error)]
        if timed_out:
            reasons.insert(0, "timed out")
        elif returncode != 0:
            reasons.insert(0, f"exited with {returncode}")
        return 1, "; ".join(reasons)

    if timed_out:
        return failed + 1, "timed out"
    if returncode != 0:
        return failed + 1, f"exited with {returncode}"
    if passed + failed == 0:
        return 1, "no checks ran"
    return failed, ""


def figure(text, name):
    """The last value printed as 'name = number'."""
    values = []
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found and found.group(1) == name:
            try:
                value = float(found.group(2))
            except ValueError:
                raise MeasureError(f"{name} is not a number: {found.group(2)!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite: {found.group(2)!r}")
            values.append(value)
    if not values:
        raise MeasureError(f"{name} was not printed")
    return values[-1]


def worst(values):
    """Largest of a set of figures, refusing an empty or non-finite set."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite value among {values}")
    return max(values)
