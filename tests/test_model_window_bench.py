import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from search import SearchError, window_error, worst
from hit_runs import HitRuns
import model_window

CASES = os.path.join(ROOT, "tests", "cases")


def environ(**more):
    base = {"SIGNOFF_HEADER": "HEADER", "SIGNOFF_NETLIST": "NETLIST", "SIGNOFF_DIR": "/tmp", "SIGNOFF_VDD": "1.08",
            "SIGNOFF_FAST": "1"}
    return dict(base, **more)


def test_window_error_known_answer():
    assert window_error((0.0, 1.0e-9), (0.1e-9, 0.8e-9)) == pytest.approx(30.0)
    assert window_error((0.1e-9, 0.8e-9), (0.0, 1.0e-9)) == pytest.approx(300 / 7)
    assert window_error((-0.5e-9, 0.5e-9), (-0.5e-9, 0.5e-9)) == 0.0


def test_window_against_none_is_a_full_error():
    assert window_error((0.0, 1.0e-9), None) == 100.0
    assert window_error(None, (0.0, 1.0e-9)) == 100.0
    assert window_error(None, None) == 0.0


def test_swapped_window_fails():
    with pytest.raises(SearchError):
        window_error((1.0e-9, 0.0), (0.0, 1.0e-9))
    with pytest.raises(SearchError):
        window_error((0.0, 1.0e-9), (1.0e-9, 0.0))


@pytest.mark.parametrize("garbled", [(0.0,), ("0.0", "late"), (0.0, float("nan")), 1.0e-9])
def test_garbled_window_fails(garbled):
    with pytest.raises(SearchError):
        window_error((0.0, 1.0e-9), garbled)
    with pytest.raises(SearchError):
        window_error(garbled, (0.0, 1.0e-9))


def test_worst_in_either_order():
    errors = [("0.01 pC", 12.5), ("0.05 pC", 24.0)]
    assert worst(errors) == ("0.05 pC", 24.0)
    assert worst(list(reversed(errors))) == ("0.05 pC", 24.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(SearchError):
        worst([])
    with pytest.raises(SearchError):
        worst([("0.01 pC", 5.0), ("0.05 pC", float("nan"))])
    with pytest.raises(SearchError):
        worst([("0.01 pC", 5.0), ("0.05 pC", -1.0)])
    with pytest.raises(SearchError):
        worst([("0.01 pC", "5.0")])


def test_guess_from_the_previous_charge_moved_by_the_model():
    core = {("sp", 5.2e-3, 0.01e-12): (-0.40e-9, 0.30e-9)}
    model = {("sp", 5.2e-3, 0.01e-12): (-0.45e-9, 0.20e-9), ("sp", 5.2e-3, 0.05e-12): (-0.80e-9, 0.48e-9)}
    guess = model_window.guess_for("sp", 5.2e-3, 0.05e-12, core, model)
    assert guess == (pytest.approx(-0.75e-9), pytest.approx(0.58e-9))


def test_guess_from_the_other_node_moved_by_its_own_model_window():
    # sp up and sn down differ in the model, so the shift is taken between the two nodes' windows
    core = {("sn", 5.2e-3, 0.05e-12): (-0.50e-9, 0.50e-9)}
    model = {("sp", 5.2e-3, 0.05e-12): (-0.75e-9, 0.50e-9), ("sn", 5.2e-3, 0.05e-12): (-0.50e-9, 0.50e-9)}
    guess = model_window.guess_for("sp", 5.2e-3, 0.05e-12, core, model)
    assert guess == (pytest.approx(-0.75e-9), pytest.approx(0.50e-9))
    swapped = {("sp", 5.2e-3, 0.05e-12): model[("sn", 5.2e-3, 0.05e-12)],
               ("sn", 5.2e-3, 0.05e-12): model[("sp", 5.2e-3, 0.05e-12)]}
    assert model_window.guess_for("sp", 5.2e-3, 0.05e-12, core, swapped) == (pytest.approx(-0.25e-9),
                                                                            pytest.approx(0.50e-9))


def test_guess_prefers_the_previous_charge_then_input_then_node():
    core = {("sp", 5.2e-3, 0.05e-12): (-0.77e-9, 0.67e-9), ("sp", 10.3e-3, 0.01e-12): (-0.30e-9, 0.25e-9),
            ("sn", 10.3e-3, 0.05e-12): (-0.20e-9, 0.20e-9)}
    assert model_window.guess_for("sp", 10.3e-3, 0.05e-12, core, {}) == (-0.30e-9, 0.25e-9)
    del core[("sp", 10.3e-3, 0.01e-12)]
    assert model_window.guess_for("sp", 10.3e-3, 0.05e-12, core, {}) == (-0.77e-9, 0.67e-9)
    del core[("sp", 5.2e-3, 0.05e-12)]
    assert model_window.guess_for("sp", 10.3e-3, 0.05e-12, core, {}) == (-0.20e-9, 0.20e-9)
    assert model_window.guess_for("sn", 5.2e-3, 0.01e-12, core, {}) is None


def test_guess_from_the_model_alone():
    model = {("sp", 20.6e-3, 0.01e-12): (-0.2e-9, 0.1e-9)}
    assert model_window.guess_for("sp", 20.6e-3, 0.01e-12, {}, model) == (-0.2e-9, 0.1e-9)
    assert model_window.guess_for("sn", 20.6e-3, 0.01e-12, {}, model) is None
    assert model_window.guess_for("sp", 20.6e-3, 0.01e-12, {("sp", 20.6e-3, 0.01e-12): None}, {}) is None


def test_hits_push_against_a_positive_decision():
    # a positive input leaves sp low and sn high
    assert sorted(model_window.HITS) == [("sn", "down"), ("sp", "up")]
    assert all(vin > 0 for vin in model_window.INPUTS)


def test_set_window_deck_unchanged(tmp_path):
    # a deck that set_window wrote before its builder moved: ln pulled up at -17.6 mV, ss_cold, fast mode
    runs = HitRuns("set window hit run", environ(), root=ROOT)
    runs.fixture = "FIXTURE"
    text = runs.deck(-17.6e-3, ("ln", "up", 3.857508e-09, 0.1e-12), 8.824632e-09)
    with open(os.path.join(CASES, "set_window_hit.sp")) as handle:
        assert text == handle.read()


def test_deck_polarity_and_sign():
    runs = HitRuns("model window hit run", environ(), root=ROOT)
    down = runs.deck(-5.2e-3, ("sn", "down", 4e-9, 0.01e-12), 9e-9)
    assert "ihit xfix.x1.sn 0 pwl(" in down
    assert "vinp inp_src 0 0.7474" in down
    assert ".ic v(xfix.x1.qp)=1.08 v(xfix.x1.qn)=0" in down
    up = runs.deck(5.2e-3, ("sp", "up", 4e-9, 0.01e-12), 9e-9)
    assert "ihit vdd xfix.x1.sp pwl(" in up
    assert ".ic v(xfix.x1.qn)=1.08 v(xfix.x1.qp)=0" in up


def test_slow_mode_strobes_later():
    fast = HitRuns("t", environ(), root=ROOT)
    slow = HitRuns("t", environ(SIGNOFF_FAST="0"), root=ROOT)
    assert slow.t_strobe - fast.t_strobe == pytest.approx(312.5e-9)
    assert "ven en_src 0 pwl(" in slow.deck(5.2e-3, None, 1e-6)


def test_run_without_signoff_environment_fails():
    with pytest.raises(SearchError):
        HitRuns("t", {})


def test_unresolved_latch_counts_as_upset():
    runs = HitRuns("t", environ(), root=ROOT)
    assert runs.decision({"q_p": 0.5, "q_n": 0.5}, strict=False) == 0
    with pytest.raises(SearchError):
        runs.decision({"q_p": 0.5, "q_n": 0.5})
    assert runs.decision({"q_p": 1.08, "q_n": 0.0}) == 1
    assert runs.decision({"q_p": 0.0, "q_n": 1.08}) == -1


def test_coarse_resolution_only_on_wide_windows():
    assert model_window.resolution_for((-0.5e-9, 0.4e-9)) == 20e-12
    assert model_window.resolution_for((-0.3e-9, 0.4e-9)) == 10e-12
    assert model_window.resolution_for(None) == 10e-12
    # a width is known to the resolution, which must stay under 2.5% of it
    assert model_window.COARSE / model_window.COARSE_WIDTH <= 0.025
    assert model_window.FINE / 0.4e-9 <= 0.025
