import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from search import SearchError, bisect_edge, find_window, guided_window, hit_pwl, read_figures, widest

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def counting(function):
    calls = []

    def wrapped(t):
        calls.append(t)
        return function(t)
    return wrapped, calls


def area(pairs):
    return sum((pairs[i + 1][0] - pairs[i][0]) * (pairs[i][1] + pairs[i + 1][1]) / 2
               for i in range(len(pairs) - 1))


def test_known_window_to_5_ps():
    early, late = 1.234e-9, 2.567e-9
    flips, calls = counting(lambda t: early < t < late)
    window = find_window(flips, [0.5e-9, 2.0e-9], 0.0, 6e-9)
    assert abs(window[0] - early) <= 5e-12
    assert abs(window[1] - late) <= 5e-12
    assert window[1] - window[0] == pytest.approx(late - early, abs=10e-12)
    assert len(calls) < 30


def test_window_not_centred_on_candidate():
    flips = lambda t: -0.71e-9 < t < 0.09e-9
    window = find_window(flips, [0.0], -3e-9, 3e-9)
    assert window[0] == pytest.approx(-0.71e-9, abs=5e-12)
    assert window[1] == pytest.approx(0.09e-9, abs=5e-12)


def test_window_touching_bracket_fails():
    with pytest.raises(SearchError):
        find_window(lambda t: t < 3e-9, [2e-9], 1e-9, 6e-9)
    with pytest.raises(SearchError):
        find_window(lambda t: t > 1e-9, [2e-9], 0.0, 4e-9)


def test_no_candidate_inside_gives_none():
    assert find_window(lambda t: False, [1e-9, 2e-9], 0.0, 5e-9) is None


def test_candidate_outside_bracket_fails():
    with pytest.raises(SearchError):
        find_window(lambda t: True, [7e-9], 0.0, 5e-9)


def test_bisect_edge_both_directions():
    assert bisect_edge(lambda t: t < 1.3e-9, 1.0e-9, 2.0e-9) == pytest.approx(1.3e-9, abs=5e-12)
    assert bisect_edge(lambda t: t > 1.3e-9, 2.0e-9, 1.0e-9) == pytest.approx(1.3e-9, abs=5e-12)


def test_guided_window_near_its_guess():
    flips, calls = counting(lambda t: -0.71e-9 < t < 0.63e-9)
    window = guided_window(flips, (-0.70e-9, 0.60e-9), [0.0], -3e-9, 3e-9)
    assert window[0] == pytest.approx(-0.71e-9, abs=6e-12)
    assert window[1] == pytest.approx(0.63e-9, abs=6e-12)
    assert len(calls) <= 8


@pytest.mark.parametrize("guess", [(-0.3e-9, 0.2e-9), (-1.5e-9, 1.4e-9), (-0.72e-9, 0.64e-9), (0.65e-9, 0.9e-9)])
def test_guided_window_from_a_poor_guess(guess):
    # too narrow, too wide, just outside, and wholly outside the window
    flips = lambda t: -0.71e-9 < t < 0.63e-9
    window = guided_window(flips, guess, [0.0], -3e-9, 3e-9)
    assert window[0] == pytest.approx(-0.71e-9, abs=6e-12)
    assert window[1] == pytest.approx(0.63e-9, abs=6e-12)


def test_guided_window_none_or_at_the_bracket():
    assert guided_window(lambda t: False, (-0.5e-9, 0.5e-9), [0.0], -3e-9, 3e-9) is None
    with pytest.raises(SearchError):
        guided_window(lambda t: t < 0.5e-9, (-0.5e-9, 0.4e-9), [0.0], -3e-9, 3e-9)
    with pytest.raises(SearchError):
        guided_window(lambda t: t > -0.5e-9, (-0.4e-9, 0.5e-9), [0.0], -3e-9, 3e-9)


def test_guided_window_rejects_a_reversed_or_outside_guess():
    flips = lambda t: -0.71e-9 < t < 0.63e-9
    with pytest.raises(SearchError):
        guided_window(flips, (0.6e-9, -0.7e-9), [0.0], -3e-9, 3e-9)
    with pytest.raises(SearchError):
        guided_window(flips, (-3.5e-9, 0.6e-9), [0.0], -3e-9, 3e-9)


def test_widest_in_both_orders():
    narrow = ("narrow", (0.0, 1.0e-9))
    wide = ("wide", (0.5e-9, 2.0e-9))
    none = ("none", None)
    assert widest([narrow, wide, none]) == ("wide", pytest.approx(1.5e-9))
    assert widest([none, wide, narrow]) == ("wide", pytest.approx(1.5e-9))


def test_widest_rejects_reversed_window_and_empty_list():
    with pytest.raises(SearchError):
        widest([("bad", (2e-9, 1e-9))])
    with pytest.raises(SearchError):
        widest([])


def test_hit_charge_shape_and_polarity():
    pairs = hit_pwl(1e-9, 0.1e-12, 10e-12, 200e-12)
    assert area(pairs) == pytest.approx(0.1e-12, rel=1e-6)
    assert all(i == 0 for t, i in pairs if t <= 1e-9)
    assert all(i >= 0 for t, i in pairs)
    times = [t for t, i in pairs]
    assert times == sorted(times)

    # peak near 31.5 ps after the hit at about 0.43 mA
    peak_time, peak = max(pairs, key=lambda pair: pair[1])
    assert peak_time - 1e-9 == pytest.approx(10e-12 * 200e-12 / 190e-12 * math.log(20), abs=4e-12)
    assert peak == pytest.approx(0.1e-12 / 190e-12 * (math.exp(-31.5 / 200) - math.exp(-31.5 / 10)), rel=0.03)

    # half the charge has arrived about 150 ps after the hit, not at 75 or 300
    running = 0.0
    for k in range(len(pairs) - 1):
        running += (pairs[k + 1][0] - pairs[k][0]) * (pairs[k][1] + pairs[k + 1][1]) / 2
        if running >= 0.05e-12:
            assert 120e-12 < pairs[k + 1][0] - 1e-9 < 180e-12
            break


def test_hit_rejects_bad_shape():
    with pytest.raises(SearchError):
        hit_pwl(1e-9, 0.1e-12, 200e-12, 10e-12)
    with pytest.raises(SearchError):
        hit_pwl(1e-9, -0.1e-12)


def test_simulator_output_read():
    with open(os.path.join(CASES, "cmp_hit_good.log")) as handle:
        values = read_figures(handle.read(), ["t_edge", "q_p", "q_n", "done"])
    assert values["t_edge"] == pytest.approx(3.6275e-9)
    assert values["q_p"] > values["q_n"]


@pytest.mark.parametrize("case", ["cmp_hit_garbled.log", "cmp_hit_missing.log", "cmp_hit_empty.log"])
def test_bad_simulator_output_fails(case):
    with open(os.path.join(CASES, case)) as handle:
        text = handle.read()
    with pytest.raises(SearchError):
        read_figures(text, ["t_edge", "q_p", "q_n", "done"])
