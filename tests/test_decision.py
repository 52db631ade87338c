"""The decision-time measure of the comparator_speed and core_decision benches, on synthetic edges."""
import pathlib

import pytest

import spice_cases

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = {"speed": ROOT / "benches" / "comparator_speed.sp", "core": ROOT / "benches" / "core_decision.sp"}
# the transient step is 10 ps, and each edge is read by interpolation between steps
TOL_NS = 0.005


@pytest.fixture(params=sorted(BENCHES))
def bench(request):
    return request.param


def run_case(bench, kind):
    return spice_cases.run_case(BENCHES[bench], f"decision_{bench}_{kind}.cir")


def test_outp_falling_is_the_slower_edge(bench):
    # outn rises at 0.8 ns on the negative decision, which the bench must not read
    figures, _ = run_case(bench, "fall_slower")
    assert figures["decision_ns"] == pytest.approx(1.6, abs=TOL_NS)
    assert figures["decision_rise_ns"] == pytest.approx(1.0, abs=TOL_NS)
    assert figures["decision_fall_ns"] == pytest.approx(1.6, abs=TOL_NS)


def test_outp_rising_is_the_slower_edge(bench):
    figures, _ = run_case(bench, "rise_slower")
    assert figures["decision_ns"] == pytest.approx(1.7, abs=TOL_NS)
    assert figures["decision_rise_ns"] == pytest.approx(1.7, abs=TOL_NS)
    assert figures["decision_fall_ns"] == pytest.approx(0.6, abs=TOL_NS)


def test_outp_that_never_falls_gives_no_figure(bench):
    figures, output = run_case(bench, "outp_stays_high")
    assert "decision_ns" not in figures
    assert "missing decision edge" in output or "wrong decision" in output


def test_missing_strobe_gives_no_figure(bench):
    figures, output = run_case(bench, "three_strobes")
    assert "decision_ns" not in figures
    assert "missing decision edge" in output
