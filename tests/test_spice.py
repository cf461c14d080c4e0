"""Reading what ngspice wrote"""

import numpy as np
import pytest

from niara.spice import SimulationError, check_log, read_raw_last, read_wrdata

RAW = """Title: rest
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	time	time
	1	v(xpfd.up_d)	voltage
	2	vbn_ring	voltage
Values:
 0	3.99e-09
	0.1
	0.2
 1	4.0e-09
	0.7
	0.45
"""


def test_raw_last_point_by_name(tmp_path):
    path = tmp_path / "rest.raw"
    path.write_text(RAW)
    found = read_raw_last(path)
    assert found["xpfd.up_d"] == pytest.approx(0.7)
    assert found["vbn_ring"] == pytest.approx(0.45)
    assert found["time"] == pytest.approx(4.0e-9)


def test_raw_cut_inside_a_point_raises(tmp_path):
    path = tmp_path / "rest.raw"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(SimulationError):
        read_raw_last(path)


def test_raw_garbled_or_missing_raises(tmp_path):
    path = tmp_path / "rest.raw"
    path.write_text("not a raw file\n")
    with pytest.raises(SimulationError):
        read_raw_last(path)
    with pytest.raises(SimulationError):
        read_raw_last(tmp_path / "absent.raw")


def test_wrdata_columns_in_order(tmp_path):
    path = tmp_path / "loop.txt"
    time = np.array([0.0, 1e-12, 2e-12])
    rows = np.column_stack([time, [0.1, 0.2, 0.3], time, [0.7, 0.6, 0.5]])
    np.savetxt(path, rows)
    columns = read_wrdata(path, ("ref", "div"))
    assert columns["time"] == pytest.approx(time)
    assert columns["ref"] == pytest.approx([0.1, 0.2, 0.3])
    assert columns["div"] == pytest.approx([0.7, 0.6, 0.5])


def test_wrdata_wrong_column_count_or_missing_raises(tmp_path):
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.zeros((3, 4)))
    with pytest.raises(SimulationError):
        read_wrdata(path, ("ref",))
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", ("ref",))


def test_wrdata_operating_point_row_needs_least_one(tmp_path):
    print("one operating-point row")
    path = tmp_path / "op.txt"
    path.write_text(" 0 -1.5e-4 0 -2.5e-4\n")
    columns = read_wrdata(path, ("a", "b"), least=1)
    assert columns["a"] == pytest.approx([-1.5e-4])
    assert columns["b"] == pytest.approx([-2.5e-4])
    with pytest.raises(SimulationError):
        read_wrdata(path, ("a", "b"))


@pytest.mark.parametrize("text", [
    "",
    "Error: no such vector v(out)\n",
    "0 0.1 0 0.7\n1e-12 nan 1e-12 0.6\n",
    "0 0.1 0 0.7\n1e-12 0.2 2e-12 0.6\n",
])
def test_wrdata_garbled_raises(tmp_path, text):
    print("empty, text, non-finite or split scale")
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path, ("ref", "div"))


def test_log_needs_data_rows_and_no_error():
    check_log("No. of Data Rows : 120\n")
    check_log("op done\n", rows=False)
    with pytest.raises(SimulationError):
        check_log("No. of Data Rows : 0\n")
    with pytest.raises(SimulationError):
        check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\nNo. of Data Rows : 50\n")
    with pytest.raises(SimulationError):
        check_log("Error: no such vector v(ref)\n", rows=False)
