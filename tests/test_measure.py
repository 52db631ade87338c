import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
LSB = 1.8 / 1024


def ramp_table(times, values):
    return {"time": times, "v": values}


def test_crossings_rising_and_falling_are_not_swapped():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert measure.crossings(times, values, 0.25, rising=True) == pytest.approx([0.25])
    assert measure.crossings(times, values, 0.25, rising=False) == pytest.approx([2.75])


def test_average_of_a_ramp_is_its_midpoint():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 4.0]
    assert measure.average(times, values, 0.5, 1.5) == pytest.approx(2.0)
    assert measure.average(times, values, 0.0, 2.0) == pytest.approx(2.0)


def test_average_outside_the_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_ideal_code_centres_and_saturation():
    assert measure.ideal_code(0.0) == 511
    assert measure.ideal_code(LSB) == 512
    assert measure.ideal_code(-LSB) == 510
    assert measure.ideal_code(0.3) == 682
    assert measure.ideal_code(-0.3) == 340
    assert measure.ideal_code(5.0) == 1023
    assert measure.ideal_code(-5.0) == 0


def test_read_codes_and_errors_from_a_written_table():
    table = measure.read_table(str(CASES / "codes_two_conversions.txt"), ["valid", "sample", "inp", "inn"] + [f"data{b}" for b in range(10)])
    paired = measure.conversions(table, VDD)
    assert [(code, ideal) for _, code, ideal in paired] == [(682, 682), (337, 340)]
    assert measure.max_code_error(paired, 2) == 3
    with pytest.raises(measure.MeasureError):
        measure.max_code_error(paired, 3)


def test_worst_error_is_picked_in_either_order():
    first = [(1e-6, 100, 100), (2e-6, 205, 200)]
    assert measure.max_code_error(first, 2) == 5
    assert measure.max_code_error(list(reversed(first)), 2) == 5


def test_first_correct_code_skips_a_wrong_one():
    paired = [(1.5e-6, 300, 310), (2.5e-6, 311, 310)]
    assert measure.first_correct_code(paired, 1e-6) == pytest.approx(1.5e-6)
    assert measure.first_correct_code(paired[1:] + paired[:1], 1e-6) == pytest.approx(1.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_correct_code([(1.5e-6, 300, 310)], 1e-6)


def test_supply_current_over_whole_conversions():
    # 10 uA flat on vdd with a 1 us conversion period, plus a 2 uA vref share
    times = [i * 0.05e-6 for i in range(81)]
    sample = [VDD if (t % 1e-6) < 0.3e-6 else 0.0 for t in times]
    table = {"time": times, "sample": sample, "ivdd": [10e-6] * len(times), "ivref": [2e-6] * len(times)}
    assert measure.supply_current(table, VDD, 2) == pytest.approx(12e-6, rel=1e-6)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"), ["v"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 1\n1e-9 0 oops 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(garbled), ["v"])
    short = tmp_path / "short.txt"
    short.write_text("0 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(short), ["v"])


def test_a_bit_stuck_between_levels_fails():
    table = measure.read_table(str(CASES / "codes_two_conversions.txt"), ["valid", "sample", "inp", "inn"] + [f"data{b}" for b in range(10)])
    table["data3"] = [0.6] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.read_codes(table, VDD)


def test_command_line_fails_without_its_table(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_FAST="1")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "codes", "2", "2"], env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "max_error_lsb" not in run.stdout


def test_command_line_prints_the_figure(tmp_path):
    (tmp_path / "codes.txt").write_text((CASES / "codes_two_conversions.txt").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_FAST="0")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "codes", "3", "2"], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "max_error_lsb = 3" in run.stdout


def test_command_line_needs_the_mode(tmp_path):
    (tmp_path / "codes.txt").write_text((CASES / "codes_two_conversions.txt").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    env.pop("SIGNOFF_FAST", None)
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "codes", "2", "2"], env=env, capture_output=True, text=True)
    assert run.returncode != 0
