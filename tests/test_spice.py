import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.spice import logical_lines, read_wrdata

CASES = Path(__file__).parent / "cases"
GOOD = """ time            v(b)            v(a)
 0.00000000e+00  1.00000000e+00  2.00000000e+00
 1.00000000e-06  1.50000000e+00  2.50000000e+00
 2.00000000e-06 -3.00000000e-01  4.00000000e-03
"""


def write(folder, text):
    path = folder / "data.txt"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("short_run")
    subprocess.run(["ngspice", "-b", str(CASES / "short_run.sp")], cwd=folder, check=True, capture_output=True)
    return folder / "short_run.txt"


def test_columns_are_read_by_name(tmp_path):
    table = read_wrdata(write(tmp_path, GOOD), ["v(a)", "V(B)"], scale="time", stop=2e-6)
    assert list(table) == ["time", "v(a)", "V(B)"]
    assert table["time"] == pytest.approx([0, 1e-6, 2e-6])
    assert table["v(a)"] == pytest.approx([2.0, 2.5, 4e-3])
    assert table["V(B)"] == pytest.approx([1.0, 1.5, -0.3])


@pytest.mark.parametrize("text, words", [
    (GOOD[:GOOD.rindex("-3.0") + 6] + "\n", "fields"),
    (GOOD[:GOOD.rindex("4.0") + 3], "cut short"),
    (GOOD.replace("2.50000000e+00", "2.5000O000e+00"), "not a finite number"),
    (GOOD.replace("2.50000000e+00", "nan"), "not a finite number"),
    (GOOD.replace("2.50000000e+00", "1e999"), "out of range"),
    (GOOD.replace("1.50000000e+00  ", ""), "fields"),
    (GOOD.splitlines()[0] + "\n", "no rows"),
    ("", "empty"),
    (GOOD[GOOD.index("\n") + 1:], "no line of vector names"),
    (GOOD.replace("v(b)", "v(a)"), "repeats"),
    (GOOD.replace("time", "frequency"), "scale"),
    (GOOD.replace("v(a)", "v(c)"), "no column v(a)"),
    (GOOD.replace("2.00000000e-06", "5.00000000e-07"), "backwards"),
    (GOOD + GOOD, "not a finite number"),
])
def test_garbled_file_fails(tmp_path, text, words):
    with pytest.raises(MeasureError, match=words.replace("(", r"\(").replace(")", r"\)")):
        read_wrdata(write(tmp_path, text), ["v(a)", "v(b)"], scale="time")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "none.txt", ["v(a)"], scale="time")


def test_scale_short_of_stop_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of"):
        read_wrdata(write(tmp_path, GOOD), ["v(a)"], scale="time", stop=3e-6)


def test_run_stopped_short_fails(short_run):
    table = read_wrdata(short_run, ["v(in)", "v(out)"], scale="time", stop=5e-6)
    assert np.max(table["v(in)"]) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="did not finish"):
        read_wrdata(short_run, ["v(in)", "v(out)"], scale="time", stop=10e-6)


def test_ngspice_file_cut_part_way_fails(short_run, tmp_path):
    text = short_run.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:len(text) // 2 + 7])
    with pytest.raises(MeasureError, match="cut short"):
        read_wrdata(cut, ["v(in)", "v(out)"], scale="time")
    shutil.copy(short_run, tmp_path / "whole.txt")
    read_wrdata(tmp_path / "whole.txt", ["v(in)", "v(out)"], scale="time")


def test_logical_lines_join_continuations_past_comments():
    text = "X1 a b ; first half\n* a comment\n+ c d cell w=1\n\n  + l=2\n.ends\n"
    assert logical_lines(text) == ["X1 a b c d cell w=1 l=2", ".ends"]
