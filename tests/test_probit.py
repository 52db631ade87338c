import math
import os
import random
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import probit
from probit import (ProbitError, agreement, band_power, count_decisions, normal_cdf, pooled, probit_fit,
                    read_parameters, read_record, read_spectrum, read_values, render, source_sigma, without_flicker)

CASES = os.path.join(HERE, "cases")
LEVELS = [k * 0.3e-3 for k in range(-4, 5)]


def expected_counts(offset, sigma, total=100000):
    return [(v, round(total * normal_cdf((v - offset) / sigma)), total) for v in LEVELS]


def test_known_sigma_and_offset():
    fit = probit_fit(expected_counts(0.12e-3, 0.35e-3))
    assert fit["sigma"] == pytest.approx(0.35e-3, rel=0.01)
    assert fit["offset"] == pytest.approx(0.12e-3, abs=0.005e-3)
    assert fit["sigma_se"] < 0.01e-3


def test_twice_the_noise_gives_twice_sigma():
    narrow = probit_fit(expected_counts(0.0, 0.3e-3))["sigma"]
    wide = probit_fit(expected_counts(0.0, 0.6e-3))["sigma"]
    assert wide / narrow == pytest.approx(2.0, rel=0.02)


def test_seeded_decisions_within_their_error():
    generator = random.Random(7)
    levels = []
    for v in LEVELS:
        ones = sum(v + generator.gauss(-0.1e-3, 0.35e-3) > 0 for _ in range(48))
        levels.append((v, ones, 48))
    fit = probit_fit(levels)
    assert abs(fit["sigma"] - 0.35e-3) < 3 * fit["sigma_se"]
    assert abs(fit["offset"] - 0.1e-3) < 3 * fit["offset_se"]
    assert 0.2e-3 < fit["sigma"] < 0.5e-3


def test_order_of_levels_does_not_matter():
    levels = expected_counts(-0.2e-3, 0.4e-3, 1000)
    forward = probit_fit(levels)
    backward = probit_fit(list(reversed(levels)))
    assert forward["sigma"] == pytest.approx(backward["sigma"], rel=1e-9)
    assert forward["offset"] == pytest.approx(backward["offset"], rel=1e-9)


def test_swapped_input_sign_fails():
    swapped = [(-v, ones, total) for v, ones, total in expected_counts(0.0, 0.35e-3, 1000)]
    with pytest.raises(ProbitError):
        probit_fit(swapped)


def test_decisions_without_a_transition_fail():
    with pytest.raises(ProbitError):
        probit_fit([(v, 0, 48) for v in LEVELS])
    with pytest.raises(ProbitError):
        probit_fit([(v, 48 if v > 0 else 0, 48) for v in LEVELS])
    with pytest.raises(ProbitError):
        probit_fit([(v, 48 if v > 0 else 20 if v == 0 else 0, 48) for v in LEVELS])


def test_bad_levels_fail():
    with pytest.raises(ProbitError):
        probit_fit([(0.0, 1, 2), (1e-3, 2, 2)])
    with pytest.raises(ProbitError):
        probit_fit([(0.0, 3, 2), (1e-3, 2, 2), (2e-3, 2, 2)])
    with pytest.raises(ProbitError):
        probit_fit([(0.0, 1, 2), (0.0, 2, 2), (2e-3, 2, 2)])
    with pytest.raises(ProbitError):
        probit_fit([(float("nan"), 1, 2), (1e-3, 2, 2), (2e-3, 2, 2)])


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_decisions_read_and_counted():
    values = read_values(read_case("probit_decisions.log"), [f"d{k}" for k in range(5)])
    counts = count_decisions([-1e-3, -1e-3, 1e-3, 1e-3, 1e-3], values, 1.08)
    assert counts == [(-1e-3, 1, 2, 0), (1e-3, 1, 2, 1)]


def test_missing_or_garbled_decisions_fail():
    with pytest.raises(ProbitError):
        read_values(read_case("probit_decisions.log"), [f"d{k}" for k in range(6)])
    with pytest.raises(ProbitError):
        read_values(read_case("probit_garbled.log"), [f"d{k}" for k in range(5)])
    with pytest.raises(ProbitError):
        read_values("d0 = 1\nd0 = 1\n", ["d0"])
    with pytest.raises(ProbitError):
        count_decisions([0.0, 1e-3], [1.0], 1.2)


def test_band_power_of_a_spectrum():
    rows = read_spectrum(os.path.join(CASES, "probit_spectrum.txt"))
    assert band_power(rows, 0.5e9, 5e9) == pytest.approx(4e-24)
    assert band_power(rows, 0.5e8, 0.5e9) == pytest.approx(16e-24)
    with pytest.raises(ProbitError):
        band_power(rows, 20e9, 50e9)


def test_missing_or_garbled_spectrum_fails():
    with pytest.raises(ProbitError):
        read_spectrum(os.path.join(CASES, "probit_spectrum_missing.txt"))
    with pytest.raises(ProbitError):
        read_spectrum(os.path.join(CASES, "probit_spectrum_garbled.txt"))


def test_source_sigma_for_a_held_sequence():
    # 2 pA/rtHz held for 25 ps: 4e-24 / 5e-11 = 8e-14 A^2
    assert source_sigma(4e-24, 25e-12) == pytest.approx(math.sqrt(8e-14))
    with pytest.raises(ProbitError):
        source_sigma(0.0, 25e-12)


# report

def test_agreement_in_standard_errors():
    close = agreement(0.36e-3, 0.02e-3, 0.4e-3)
    assert close["ratio"] == pytest.approx(0.9)
    assert close["errors"] == pytest.approx(-2.0)
    assert close["agree"]
    far = agreement(0.8e-3, 0.02e-3, 0.4e-3)
    assert far["ratio"] == pytest.approx(2.0) and far["errors"] == pytest.approx(20.0) and not far["agree"]
    assert not agreement(0.2e-3, 0.02e-3, 0.4e-3)["agree"]
    with pytest.raises(ProbitError):
        agreement(0.36e-3, 0.0, 0.4e-3)


def test_flicker_held_at_the_corner():
    rows = read_spectrum(os.path.join(CASES, "probit_spectrum.txt"))
    flat = without_flicker(rows, 1e9)
    assert [d for _, d in flat] == [2e-12, 2e-12, 2e-12, 2e-12, 1e-12]


def test_record_and_parameters_read():
    record = read_record(os.path.join(CASES, "probit_record.json"))
    assert record["fit"]["sigma"] == pytest.approx(0.35e-3)
    assert record["levels"][1] == (0.0, 48, 96, 0)
    assert read_parameters(os.path.join(CASES, "probit_model.params"))["cmp_noise"] == pytest.approx(0.4e-3)


def test_garbled_or_missing_records_fail(tmp_path):
    with pytest.raises(ProbitError):
        read_record(os.path.join(CASES, "probit_record_garbled.json"))
    with pytest.raises(ProbitError):
        read_record(os.path.join(CASES, "probit_record_missing.json"))
    with pytest.raises(ProbitError):
        read_parameters(os.path.join(CASES, "model_garbled.params"))
    no_noise = tmp_path / "no_noise.params"
    no_noise.write_text("cmp_handoff 4.4e-10\ncmp_tau_minus 1.0e-10\ncmp_tau_plus 6.4e-11\n")
    with pytest.raises(ProbitError):
        read_parameters(str(no_noise))
    with pytest.raises(ProbitError):
        probit.load_one(str(tmp_path), "probit_seed*", "probit.json")


def test_report_says_which_way_and_how_far():
    record = read_record(os.path.join(CASES, "probit_record.json"))
    record["levels"] = [(v, round(100 * normal_cdf(v / 0.35e-3)), 100, 0) for v in LEVELS]
    sigma = pooled([record])["sigma"]
    assert sigma == pytest.approx(0.35e-3, rel=0.05)
    text = render([(1, record)], 0.4e-3, 0.39e-3, 0.4e-3)
    assert "agrees with the model's estimate within two standard errors" in text
    assert "11% below the estimate (1.9 standard errors)" in text
    record["levels"] = [(v, round(10000 * normal_cdf(v / 0.35e-3)), 10000, 0) for v in LEVELS]
    text = render([(1, record)], 0.4e-3, 0.39e-3, 0.4e-3)
    assert "disagree. The fit is 12% below the estimate (-0.050 mV)" in text
    text = render([(1, record)], 0.3e-3, 0.29e-3, 0.3e-3)
    assert "17% above the estimate" in text
    assert "| +1.20 | 9997 | 10000 | 0 |" in text


def test_runs_pooled_by_level():
    first = read_record(os.path.join(CASES, "probit_record.json"))
    second = dict(first, seed=2, levels=[(0.4e-3, 80, 96, 0), (-0.4e-3, 14, 96, 0), (0.0, 50, 96, 0)])
    second["levels"].sort()
    both = pooled([first, second])
    summed = probit_fit([(-0.4e-3, 24, 192), (0.0, 98, 192), (0.4e-3, 166, 192)])
    assert both["sigma"] == pytest.approx(summed["sigma"], rel=1e-9)
    assert both["offset"] == pytest.approx(summed["offset"], rel=1e-9)
    assert both["sigma"] != pytest.approx(pooled([first])["sigma"], rel=0.01)
    text = render([(1, first), (2, second)], 0.4e-3, 0.39e-3, 0.4e-3)
    assert "| -0.40 | 10 | 14 | 192 | 0 |" in text
    assert "2 seeds pooled" in text


def test_runs_at_other_levels_do_not_pool():
    first = read_record(os.path.join(CASES, "probit_record.json"))
    shifted = dict(first, levels=[(v + 0.1e-3, ones, total, n) for v, ones, total, n in first["levels"]])
    with pytest.raises(ProbitError):
        pooled([first, shifted])
    with pytest.raises(ProbitError):
        pooled([])


def test_bench_needs_its_seed():
    for argv in (["probit.py"], ["probit.py", "--seed"], ["probit.py", "--seed", "two"], ["probit.py", "--seed", "0"]):
        with pytest.raises(ProbitError):
            probit.main(argv)


def test_spread_between_seeds_in_both_orders():
    first = read_record(os.path.join(CASES, "probit_record.json"))
    second = dict(first, seed=2, fit=dict(first["fit"], offset=first["fit"]["offset"] + 0.127e-3))
    third = dict(first, seed=3, fit=dict(first["fit"], sigma=first["fit"]["sigma"] * 1.1))
    for records in ([first, second, third], [third, second, first]):
        errors, key, difference = probit.seed_spread(records)
        assert key == "offset"
        assert difference == pytest.approx(0.127e-3)
        assert errors == pytest.approx(0.127e-3 / (0.03e-3 * 2 ** 0.5))
    assert probit.seed_spread([first]) == (0.0, None, 0.0)
    text = render([(1, first), (2, second)], 0.4e-3, 0.39e-3, 0.4e-3)
    assert "residual offsets differ by 0.127 mV, which is 3.0 times" in text
    text = render([(1, first), (3, third)], 0.4e-3, 0.39e-3, 0.4e-3)
    assert "times their combined" not in text
