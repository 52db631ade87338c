import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
from electrical import TableError, read_values, spread

CASE = os.path.join(ROOT, "tests", "cases", "electrical_values.csv")


def test_spread_takes_the_tt_value_as_typical():
    values = read_values(CASE)
    assert spread(values["decision_time"]) == (0.7688, 0.9958, 1.4778)
    assert spread(values["wakeup"]) == (1.415, None, 1.415)


def test_spread_is_independent_of_order():
    values = read_values(CASE)["decision_time"]
    assert spread(values) == spread(list(reversed(values)))
    assert spread(values[1:] + values[:1]) == (0.7688, 0.9958, 1.4778)


def test_values_without_a_number_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndecision_time,tt fast=1,,ns,schematic\n")
    with pytest.raises(TableError):
        read_values(str(path))


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("decision_time 1.4778 ns\n")
    with pytest.raises(TableError):
        read_values(str(path))
    with pytest.raises(OSError):
        read_values(str(tmp_path / "absent.csv"))
