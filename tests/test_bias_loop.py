import cmath
import math
import pathlib

import pytest

import spice_cases

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias_loop.sp"


def run_case(name):
    return spice_cases.run_case(BENCH, name)


def two_pole():
    """Unity-gain frequency in Hz and phase margin in degrees of 100 / ((1 + jf/1M)(1 + jf/100M))."""
    def loop(f):
        return 100 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 1e8))
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(loop(low)))


def test_two_pole_loop():
    figures, _ = run_case("bias_loop_two_pole.cir")
    ugf, margin = two_pole()
    assert figures["loop_dc_db"] == pytest.approx(40, abs=0.05)
    assert figures["loop_ugf_mhz"] == pytest.approx(ugf * 1e-6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1)
    assert figures["beta_loop_gain"] == pytest.approx(0.25, rel=0.01)


def test_ringing_is_read_on_its_own_signal():
    figures, _ = run_case("bias_loop_two_pole.cir")
    assert figures["icmp_overshoot_pct"] == pytest.approx(44.4, abs=0.5)
    assert figures["icmp_crossings"] == 4
    assert figures["step_overshoot_pct"] == pytest.approx(0, abs=0.1)
    assert figures["step_crossings"] == 0
    figures, _ = run_case("bias_loop_swapped_steps.cir")
    assert figures["step_overshoot_pct"] == pytest.approx(44.4, abs=0.5)
    assert figures["step_crossings"] == 4
    assert figures["icmp_overshoot_pct"] == pytest.approx(0, abs=0.1)
    assert figures["icmp_crossings"] == 0


def test_icmp_is_not_judged_with_the_comparator_off():
    figures, _ = run_case("bias_loop_enable_low.cir")
    assert "phase_margin_deg" in figures
    assert "icmp_overshoot_pct" not in figures
    assert "icmp_crossings" not in figures


@pytest.mark.parametrize("case, says", [
    ("bias_loop_positive.cir", "not negative feedback"),
    ("bias_loop_low_gain.cir", "below 0 dB"),
    ("bias_loop_stopped.cir", "not running"),
])
def test_a_loop_that_cannot_be_judged_gives_no_margin(case, says):
    figures, output = run_case(case)
    assert "phase_margin_deg" not in figures
    assert "loop_ugf_mhz" not in figures
    assert says in output


def test_a_stopped_bias_gives_no_figures():
    figures, _ = run_case("bias_loop_stopped.cir")
    assert not {"beta_loop_gain", "step_overshoot_pct", "icmp_overshoot_pct"} & set(figures)


def test_a_negative_beta_loop_gives_no_gain():
    figures, output = run_case("bias_loop_beta_negative.cir")
    assert "beta_loop_gain" not in figures
    assert "not positive feedback" in output
