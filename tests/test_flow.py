import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, slow="flow_timing_slow.log", fast="flow_timing_fast.log",
                typical="flow_timing_typical.log", route="flow_route.log", drc="flow_drc.lyrdb"):
    logs = tmp_path / "logs" / flow.DESIGN
    reports = tmp_path / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for source, target in ((slow, tmp_path / "timing_slow.log"), (fast, tmp_path / "timing_fast.log"),
                           (typical, tmp_path / "timing_typical.log"), (route, logs / "5_2_route.log"),
                           (drc, reports / "6_drc.lyrdb")):
        if source:
            shutil.copy(CASES / source, target)
    return tmp_path


def test_timing_known_answer():
    slow = flow.read_timing(case("flow_timing_slow.log"), "slow")
    assert slow["setup_slack_ns"] == 6.0093
    assert slow["hold_slack_ns"] == 0.5296
    assert slow["max_slew"] == slow["max_cap"] == slow["max_fanout"] == 0


def test_timing_negative_and_counts():
    slow = flow.read_timing(case("flow_timing_slow_misses.log"), "slow")
    fast = flow.read_timing(case("flow_timing_fast_misses.log"), "fast")
    assert slow["hold_slack_ns"] == -0.031
    assert fast["setup_slack_ns"] == -0.25
    assert slow["max_slew"] == 2 and fast["max_fanout"] == 1


def test_timing_wrong_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.read_timing(case("flow_timing_slow.log"), "fast")


def test_timing_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.read_timing(case("flow_timing_garbled.log"), "slow")


def test_power_known_answer():
    assert flow.read_power(case("flow_timing_typical.log")) == pytest.approx(3.511582e-05, rel=1e-6)


def test_power_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.read_power(case("flow_power_garbled.log"))
    with pytest.raises(flow.ReportError):
        flow.read_power(case("flow_timing_slow.log"))


def test_route_takes_the_last_iteration_and_check():
    assert flow.read_route(case("flow_route.log")) == {"route_drc": 0, "antenna_nets": 0, "antenna_pins": 0}
    assert flow.read_route(case("flow_route_misses.log")) == {"route_drc": 4, "antenna_nets": 2, "antenna_pins": 5}


def test_route_unfinished_fails():
    with pytest.raises(flow.ReportError):
        flow.read_route(case("flow_route_unfinished.log"))


def test_drc_splits_density_rules():
    assert flow.read_drc(case("flow_drc.lyrdb")) == (2, 2)


def test_drc_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.read_drc(case("flow_drc_garbled.lyrdb"))


def test_figures_worst_of_both_corners(tmp_path):
    figures = flow.figures(work_folder(tmp_path))
    assert figures["setup_slack_ns"] == 6.0093
    assert figures["hold_slack_ns"] == 0.102
    assert figures["violations"] == 2
    assert figures["logic_current_ua"] == pytest.approx(29.2632, abs=1e-3)


def test_figures_worst_in_the_other_order(tmp_path):
    figures = flow.figures(work_folder(tmp_path, slow="flow_timing_slow_misses.log",
                                       fast="flow_timing_fast_misses.log", route="flow_route_misses.log"))
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.031
    assert figures["violations"] == 4 + 2 + 5 + 2 + 1 + 2


@pytest.mark.parametrize("missing", ["slow", "fast", "typical", "route", "drc"])
def test_figures_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.ReportError):
        flow.figures(work_folder(tmp_path, **{missing: None}))


def fake_flow(tmp_path, script):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text(script)
    return tmp_path


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    report = work_folder(tmp_path / "reports")
    root = fake_flow(tmp_path, f'cp -r {report}/. "$1"\n')
    monkeypatch.setattr(flow, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["setup_slack_ns"] == "6.009"
    assert printed["hold_slack_ns"] == "0.102"
    assert printed["violations"] == "2"
    assert printed["logic_current_ua"] == "29.26"


def test_main_fails_when_the_flow_stops(tmp_path, monkeypatch, capsys):
    report = work_folder(tmp_path / "reports")
    root = fake_flow(tmp_path, f'cp -r {report}/. "$1"\nexit 2\n')
    monkeypatch.setattr(flow, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert " = " not in capsys.readouterr().out
