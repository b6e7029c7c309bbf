import itertools
import math

import pytest

from measure import MeasureError
from measure.corners import read_values, worst_corner

RESULTS = {"tt": 11.8, "ss_cold": 9.1, "ss_hot": 8.4, "ff_cold": 13.2, "ff_hot": 12.5}


@pytest.mark.parametrize("direction, expected", [("min", ("ss_hot", 8.4)), ("max", ("ff_cold", 13.2))])
def test_worst_corner_is_the_same_in_every_order(direction, expected):
    for order in itertools.permutations(RESULTS.items()):
        assert worst_corner(direction, list(order)) == expected
        assert worst_corner(direction, dict(order)) == expected


@pytest.mark.parametrize("direction", ["min", "max"])
def test_tie_goes_to_the_first_name(direction):
    tied = {"ss_hot": 4.0, "ff_cold": 4.0, "tt": 4.0, "ss_cold": 3.0 if direction == "max" else 5.0}
    for order in itertools.permutations(tied.items()):
        assert worst_corner(direction, order) == ("ff_cold", 4.0)


@pytest.mark.parametrize("values", [{}, {"tt": math.nan}, {"tt": 1.0, "ss_cold": math.inf}, {"tt": "8"}])
def test_missing_or_bad_value_fails(values):
    with pytest.raises(MeasureError):
        worst_corner("min", values)


def test_unknown_direction_fails():
    with pytest.raises(ValueError):
        worst_corner("typ", RESULTS)


def test_values_table_is_grouped_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "s21,tt,11.8,dB,schematic\n"
                    "noise_figure,ss_hot,4.1,dB,schematic\n"
                    "s21,ss_hot,8.4,dB,schematic\n")
    rows = read_values(path)
    assert rows == {"s21": [("tt", 11.8), ("ss_hot", 8.4)], "noise_figure": [("ss_hot", 4.1)]}
    assert worst_corner("min", rows["s21"]) == ("ss_hot", 8.4)


@pytest.mark.parametrize("text", [
    "",
    "row,corner,value\ns21,tt,11.8\n",
    "row,where,value,unit,netlist\ns21,tt,eleven,dB,schematic\n",
    "row,where,value,unit,netlist\ns21,tt,nan,dB,schematic\n",
    "row,where,value,unit,netlist\ns21,,11.8,dB,schematic\n",
    "row,where,value,unit,netlist\ns21,tt\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_table_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_values(path)


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "values.csv")
