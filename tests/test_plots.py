import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
from plots import PlotError, read_decision_log

CASE = os.path.join(ROOT, "tests", "cases", "decision_curve.log")


def test_decision_log_pairs_inputs_with_times():
    points = read_decision_log(CASE)
    assert len(points) == 7
    assert points[0] == (0.1, 1.1271)
    assert points[-1] == (100.0, 0.7477)
    assert [p[0] for p in points] == sorted(p[0] for p in points)


def test_decision_log_with_a_wrong_decision_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(open(CASE).read() + "wrong decision at 0.1 mV\n")
    with pytest.raises(PlotError):
        read_decision_log(str(log))


def test_decision_log_with_a_time_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in open(CASE) if not line.startswith("decision_ns_3 ")))
    with pytest.raises(PlotError):
        read_decision_log(str(log))


def test_garbled_or_missing_decision_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("decision_ns_0 = \ninput_mv_0 = 0.1\n")
    with pytest.raises(PlotError):
        read_decision_log(str(log))
    log.write_text("decision_ns_0 = 1.1x\ninput_mv_0 = 0.1\n")
    with pytest.raises(PlotError):
        read_decision_log(str(log))
    with pytest.raises(OSError):
        read_decision_log(str(tmp_path / "absent.log"))
