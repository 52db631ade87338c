import pathlib

import pytest

import spice_cases

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias_startup.sp"


def run_case(name):
    return spice_cases.run_case(BENCH, name)


# the vectors are sampled every 2 ns at most, so a settling time reads up to 2 ns early
STEP_US = 0.003


def test_release_is_the_worst_event():
    figures, _ = run_case("bias_settle_release_worst.cir")
    assert figures["settle_us"] == pytest.approx(0.1 * 3.912, abs=STEP_US)
    assert figures["settle_release_us"] == pytest.approx(0.1 * 3.912, abs=STEP_US)
    assert figures["settle_ramp_us"] == pytest.approx(0.04 * 3.912, abs=STEP_US)
    assert figures["settle_fast_ramp_us"] == pytest.approx(0.06 * 3.912, abs=STEP_US)


def test_ramp_is_the_worst_event_and_overshoot_counts():
    figures, _ = run_case("bias_settle_ramp_worst.cir")
    assert figures["settle_us"] == pytest.approx(0.08 * 3.912, abs=STEP_US)
    assert figures["settle_ramp_us"] == pytest.approx(0.08 * 3.912, abs=STEP_US)
    assert figures["settle_release_us"] == pytest.approx(0.05 * 3.912, abs=STEP_US)
    assert figures["settle_fast_ramp_us"] == pytest.approx(0.25, abs=STEP_US)


def test_tail_is_the_worst_event():
    figures, _ = run_case("bias_settle_tail_worst.cir")
    assert figures["settle_us"] == pytest.approx(0.15 * 3.912, abs=STEP_US)
    assert figures["settle_release_us"] == pytest.approx(0.15 * 3.912, abs=STEP_US)
    assert figures["settle_ramp_us"] == pytest.approx(0.04 * 3.912, abs=STEP_US)
    assert figures["settle_fast_ramp_us"] == pytest.approx(0.06 * 3.912, abs=STEP_US)
    assert figures["itail_ua"] == pytest.approx(120, rel=1e-3)
    assert figures["pd_current_ua"] == pytest.approx(0.5, rel=1e-2)


def test_final_values_and_power_down_current():
    figures, _ = run_case("bias_settle_release_worst.cir")
    assert figures["ibias_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["icmp_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["itail_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["vcm_v"] == pytest.approx(0.75, rel=1e-3)
    assert figures["pd_current_ua"] == pytest.approx(0.25, rel=1e-2)
    figures, _ = run_case("bias_settle_ramp_worst.cir")
    assert figures["ibias_ua"] == pytest.approx(8, rel=1e-3)
    assert figures["icmp_ua"] == pytest.approx(12, rel=1e-3)
    assert figures["itail_ua"] == pytest.approx(70, rel=1e-3)
    assert figures["vcm_v"] == pytest.approx(0.7, rel=1e-3)
    assert figures["pd_current_ua"] == pytest.approx(0.6, rel=1e-2)


def test_reference_against_temperature():
    # the synthetic reference is 15 uA at -40 C and rises by 0.1 uA a degree
    figures, _ = run_case("bias_settle_release_worst.cir")
    assert figures["icmp_m40_ua"] == pytest.approx(15, rel=1e-3)
    assert figures["icmp_27_ua"] == pytest.approx(21.7, rel=1e-3)
    assert figures["icmp_105_ua"] == pytest.approx(29.5, rel=1e-3)


def test_a_signal_that_never_settles_gives_no_time():
    figures, output = run_case("bias_settle_never.cir")
    assert "settle_us" not in figures
    assert "never settles" in output


def test_a_core_stuck_at_zero_gives_no_time():
    figures, output = run_case("bias_settle_stuck.cir")
    assert "settle_us" not in figures
    assert "below its floor" in output


def test_a_tail_stuck_at_zero_gives_no_time():
    figures, output = run_case("bias_settle_tail_stuck.cir")
    assert "settle_us" not in figures
    assert "tail_current settles at" in output


def test_a_missing_vector_gives_no_time():
    figures, output = run_case("bias_settle_missing.cir")
    assert "settle_us" not in figures
    assert "icmp_27_ua" not in figures
    assert "rror" in output


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-q"]))
