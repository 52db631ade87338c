import os
import stat
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from search import SearchError
from hit_runs import HitSession

HITS = (("sp", "up"), ("sn", "down"))


@pytest.fixture
def session(tmp_path, monkeypatch):
    def start(mode):
        # a fake ngspice ahead of the real one on the path
        fake = tmp_path / "ngspice"
        fake.write_text(f"#!/bin/sh\nexec {sys.executable} {os.path.join(ROOT, 'tests', 'cases', 'fake_ngspice.py')}"
                        f" {mode} \"$2\"\n")
        fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
        environ = {"SIGNOFF_HEADER": "HEADER", "SIGNOFF_NETLIST": "NETLIST", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_VDD": "1.08", "SIGNOFF_FAST": "1"}
        return HitSession("session test", HITS, environ, root=ROOT, max_step=4e-9)
    return start


def commands(tmp_path):
    return (tmp_path / "hit_session.sp.commands").read_text().splitlines()


def test_each_hit_is_altered_in_and_out(session, tmp_path):
    runs = session("flipped")
    clocks = runs.reference(5.2e-3)
    assert clocks.edge == pytest.approx(3.8e-9)
    t_stop = clocks.phi2_fall + 2.5e-9
    assert runs.decision(runs.simulate(5.2e-3, ("sn", "down", 3.7e-9, 0.05e-12), t_stop)) == -1
    assert runs.decision(runs.simulate(5.2e-3, None, t_stop)) == 1
    runs.close()
    sent = commands(tmp_path)
    assert sum(line.startswith("alter @ihit_sn_down[pwl] = [ 0.000000e+00 0.000000e+00 3.7") for line in sent) == 1
    assert sent.count("alter @ihit_sn_down[pwl] = [ 0 0 1 0 ]") == 1
    assert sum(line.startswith("tran 20p ") and line.endswith(" 0 4n") for line in sent) == 3
    assert runs.runs == 3

    deck = (tmp_path / "hit_session.sp").read_text()
    assert "ihit_sp_up vdd xfix.x1.sp pwl(0 0 1 0)" in deck
    assert "ihit_sn_down xfix.x1.sn 0 pwl(0 0 1 0)" in deck
    assert ".control" not in deck


def test_new_input_starts_a_new_session(session, tmp_path):
    runs = session("right")
    runs.reference(5.2e-3)
    first = runs.process
    runs.reference(10.3e-3)
    assert runs.process is not first
    assert first.poll() is not None
    runs.close()
    assert "vinp inp_src 0 0.75515" in (tmp_path / "hit_session.sp").read_text()


def test_hit_without_its_source_fails(session):
    runs = session("right")
    with pytest.raises(SearchError):
        runs.simulate(5.2e-3, ("sp", "down", 3.7e-9, 0.05e-12), 9e-9)
    with pytest.raises(SearchError):
        runs.simulate(5.2e-3, ("lp", "up", 3.7e-9, 0.05e-12), 9e-9)


def test_garbled_figure_fails(session):
    runs = session("garbled")
    runs.reference(5.2e-3)
    with pytest.raises(SearchError):
        runs.simulate(5.2e-3, ("sp", "up", 3.7e-9, 0.05e-12), 9e-9)


def test_ended_session_fails(session):
    runs = session("exit")
    runs.reference(5.2e-3)
    with pytest.raises(SearchError):
        runs.simulate(5.2e-3, ("sp", "up", 3.7e-9, 0.05e-12), 9e-9)
