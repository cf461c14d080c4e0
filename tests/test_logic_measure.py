"""Tests of the logic bench readers"""

import pytest

from niara import logic_measure as lm

CLEAN = "niara_logic_tb\n  ok    mode off\n  FAIL  lor in track\nlor_periods = 2.5\n41 passed, 1 failed\n"


def test_summary_reads_the_last_line():
    assert lm.summary(CLEAN) == (41, 1)
    assert lm.summary("3 passed, 0 failed\n\n") == (3, 0)
    assert lm.summary("3 passed, 2 failed\ntests/rtl/a_tb.sv:40: $finish called at 500 (1ps)\n") == (3, 2)


def test_summary_refuses_a_missing_or_garbled_count():
    with pytest.raises(lm.MeasureError):
        lm.summary("  ok    reset\n")
    with pytest.raises(lm.MeasureError):
        lm.summary("")
    with pytest.raises(lm.MeasureError):
        lm.summary("4 passed, x failed\n")
    with pytest.raises(lm.MeasureError):
        lm.summary("4 passed, 0 failed\nVCD info: dumpfile closed\n")


def test_failures_of_a_clean_run():
    assert lm.failures(CLEAN) == (1, "")
    assert lm.failures("12 passed, 0 failed\n") == (0, "")


def test_failures_of_a_broken_run_are_never_zero():
    assert lm.failures("12 passed, 0 failed\n", returncode=139)[0] == 1
    assert lm.failures("12 passed, 3 failed\n", returncode=1)[0] == 4
    assert lm.failures("  ok    reset\n", returncode=0)[0] == 1
    assert lm.failures("", returncode=-11)[0] == 1
    assert lm.failures("12 passed, 0 failed\n", timed_out=True)[0] == 1
    assert lm.failures("12 passed, two failed\n")[0] == 1
    assert lm.failures("0 passed, 0 failed\n")[0] == 1


def test_failures_give_a_reason():
    assert "exited with 139" in lm.failures("12 passed, 0 failed\n", returncode=139)[1]
    assert "timed out" in lm.failures("", timed_out=True)[1]
    assert "no checks" in lm.failures("0 passed, 0 failed\n")[1]


def test_figure_takes_the_last_value():
    assert lm.figure(CLEAN, "lor_periods") == pytest.approx(2.5)
    assert lm.figure("unknown_outputs = 3\nunknown_outputs = 0\n", "unknown_outputs") == 0


def test_figure_refuses_missing_and_garbled_values():
    with pytest.raises(lm.MeasureError):
        lm.figure(CLEAN, "unknown_outputs")
    with pytest.raises(lm.MeasureError):
        lm.figure("lor_periods = x\n", "lor_periods")
    with pytest.raises(lm.MeasureError):
        lm.figure("lor_periods = nan\n", "lor_periods")


def test_worst_is_the_largest_in_either_order():
    assert lm.worst([1.25, 3.5]) == 3.5
    assert lm.worst([3.5, 1.25]) == 3.5
    with pytest.raises(lm.MeasureError):
        lm.worst([])
    with pytest.raises(lm.MeasureError):
        lm.worst([1.0, float("inf")])
