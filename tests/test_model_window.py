import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from search import SearchError
from critical_time import model_window, parse_decision
from params import read_params

CASES = os.path.join(ROOT, "tests", "cases")
RISE, FALL = 10e-12, 200e-12


def linear():
    return read_params(os.path.join(CASES, "model_linear.params"))


def piece(tau, rate, low, high, start):
    """Integral over [max(low, start), high] of exp(-(u - start) / tau) exp(rate u)."""
    low = max(low, start)
    if high <= low:
        return 0.0
    return (math.exp(rate * high - (high - start) / tau) - math.exp(rate * low - (low - start) / tau)) / (rate - 1 / tau)


def node_at_handoff(p, vin, charge, start):
    """v(sp) - v(sn) at the hand-off of the linear single-pole comparator, by superposition."""
    tp, tm, cp, gm, handoff = p["cmp_tau_plus"], p["cmp_tau_minus"], p["cmp_cp"], p["cmp_gm"], p["cmp_handoff"]
    growth = math.exp(handoff / tm)
    signal = -gm * vin / cp * (tp * growth + tm * (growth - 1))
    response = 0.0
    for tau, weight in ((FALL, 1.0), (RISE, -1.0)):
        response += weight * (piece(tau, 1 / tp, -math.inf, 0.0, start) + piece(tau, -1 / tm, 0.0, handoff, start))
    return signal + charge * growth * response / (cp * (FALL - RISE))


def analytic_window(p, vin, charge):
    """Edges to 0.1 ps of the hit times that flip the sign, found by scanning and bisecting."""
    flips = lambda t: (node_at_handoff(p, vin, charge, t) > 0) != (node_at_handoff(p, vin, 0.0, t) > 0)
    times = [i * 1e-12 for i in range(-3000, 2000)]
    inside = [t for t in times if flips(t)]
    if not inside:
        return None
    return bisected_edges(flips, inside, 1e-12, 1e-13)


def bisected_edges(flips, inside, step, tolerance):
    """Both edges of the scanned hit times that flip, each bisected outward from the scan."""
    return bisect(flips, ((inside[0], inside[0] - step), (inside[-1], inside[-1] + step)), tolerance)


def bisect(flips, brackets, tolerance):
    """One edge for each (inside, outside) pair of hit times."""
    edges = []
    for inner, outer in brackets:
        while abs(inner - outer) > tolerance:
            middle = (inner + outer) / 2
            inner, outer = (middle, outer) if flips(middle) else (inner, middle)
        edges.append((inner + outer) / 2)
    return tuple(edges)


def test_linear_window_matches_analytic(tmp_path):
    p = linear()
    expected = analytic_window(p, 17.6e-3, 0.1e-12)
    found = model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    assert found[0] == pytest.approx(expected[0], abs=6e-12)
    assert found[1] == pytest.approx(expected[1], abs=6e-12)


def test_impulse_limit():
    # a hit much shorter than tau+, with a late hand-off, gives (tau+ + tau-) ln(Q / (gm vin (tau+ + tau-))).
    # The input pair keeps driving the node while it latches, hence tau+ + tau- in the logarithm
    p = dict(linear(), cmp_handoff=5e-9)
    global RISE, FALL
    saved = RISE, FALL
    RISE, FALL = 0.01e-12, 0.1e-12
    try:
        early, late = analytic_window(p, 17.6e-3, 0.1e-12)
    finally:
        RISE, FALL = saved
    ratio = 0.1e-12 / (p["cmp_gm"] * (p["cmp_tau_plus"] + p["cmp_tau_minus"]) * 17.6e-3)
    assert late - early == pytest.approx((p["cmp_tau_plus"] + p["cmp_tau_minus"]) * math.log(ratio), abs=1e-12)


@pytest.mark.parametrize("change", ["edge", "tau_plus", "tau_minus", "charge", "sign"])
def test_slips_are_caught(tmp_path, change):
    # each slip moves the analytic answer by more than the tolerance of the known-answer test
    p = linear()
    found = model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    charge, vin = 0.1e-12, 17.6e-3
    if change == "edge":
        wrong = analytic_window(p, vin, charge)
        wrong = (wrong[0] - p["cmp_edge_delay"], wrong[1] - p["cmp_edge_delay"])
    elif change == "tau_plus":
        wrong = analytic_window(dict(p, cmp_tau_plus=2 * p["cmp_tau_plus"]), vin, charge)
    elif change == "tau_minus":
        wrong = analytic_window(dict(p, cmp_tau_minus=2 * p["cmp_tau_minus"]), vin, charge)
    elif change == "charge":
        wrong = analytic_window(p, vin, 2 * charge)
    else:
        wrong = analytic_window(p, -vin, charge)
    assert wrong is None or max(abs(found[0] - wrong[0]), abs(found[1] - wrong[1])) > 12e-12


def test_opposite_hits_have_no_window(tmp_path):
    p = linear()
    assert model_window(p, "sp", "down", 1, 0.1e-12, 17.6e-3, str(tmp_path)) is None
    assert model_window(p, "sn", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path)) is None


def test_mirrored_hits_agree(tmp_path):
    p = linear()
    plus = model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    minus = model_window(p, "sn", "up", -1, 0.1e-12, 17.6e-3, str(tmp_path))
    assert minus == pytest.approx(plus, abs=5e-12)


def test_tail_limit_widens_the_late_edge(tmp_path):
    # a tail current below the hit's peak lets a late hit overturn the latch; the early edge stays
    p = linear()
    limited = model_window(dict(p, cmp_tail=130e-6), "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    free = model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    assert limited[1] > free[1] + 50e-12
    assert limited[0] == pytest.approx(free[0], abs=20e-12)


def test_missing_parameter_fails(tmp_path):
    p = linear()
    del p["cmp_tau_minus"]
    with pytest.raises(SearchError):
        model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))


def test_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(SearchError):
        read_params(os.path.join(CASES, "model_garbled.params"))
    with pytest.raises(OSError):
        read_params(os.path.join(CASES, "model_absent.params"))
    for line in ("cmp_cp 40e-15 fF", "cmp_cp", "track_points 2.5"):
        path = tmp_path / "odd.params"
        path.write_text(f"cmp_gm 1.0e-3\n{line}\n")
        with pytest.raises(SearchError):
            read_params(str(path))


def test_uncovered_node_fails(tmp_path):
    with pytest.raises(SearchError):
        model_window(linear(), "lp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))


def test_model_output_must_parse():
    good = ("decision time 1.000000e-07 edge 1.001500e-07 input 1.760000e-02 node -1.2e+00 hit -2.0e-10"
            " charge 1.0e-13 cmp 1\n")
    assert parse_decision(good, 0) == (1.0015e-07, 1, -2.0e-10)
    with pytest.raises(SearchError):
        parse_decision("", 0)
    with pytest.raises(SearchError):
        parse_decision(good + good, 0)
    with pytest.raises(SearchError):
        parse_decision(good.replace("cmp 1", "cmp x"), 0)
    with pytest.raises(SearchError):
        parse_decision(good.replace("edge 1.001500e-07", "edge garbled"), 0)
    with pytest.raises(SearchError):
        parse_decision(good, 1)


def test_clip_lets_a_late_hit_reverse_the_node(tmp_path):
    # a node clipped near the rails is reversed by a later hit than a node left to grow
    p = dict(linear(), cmp_tail=60e-6)
    clipped = model_window(dict(p, cmp_sat=0.3), "sp", "up", 1, 0.05e-12, 17.6e-3, str(tmp_path))
    free = model_window(p, "sp", "up", 1, 0.05e-12, 17.6e-3, str(tmp_path))
    assert clipped[1] > free[1] + 50e-12
    assert clipped[0] == pytest.approx(free[0], abs=20e-12)


def test_clip_missing_fails(tmp_path):
    p = linear()
    del p["cmp_sat"]
    with pytest.raises(SearchError):
        model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    with pytest.raises(SearchError):
        model_window(dict(p, cmp_sat=0.0), "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))


def clipped_node(p, vin, charge, start, step=0.05e-12):
    """v(sp) - v(sn) at the hand-off, by explicit Euler with the node held inside +-cmp_sat."""
    gm, cp, tp, tm, tail, sat = (p[name] for name in ("cmp_gm", "cmp_cp", "cmp_tau_plus", "cmp_tau_minus",
                                                     "cmp_tail", "cmp_sat"))
    node = max(-sat, min(sat, -gm * vin * tp / cp))
    peak = charge / (FALL - RISE)
    count = int(round((p["cmp_handoff"] - min(start, 0.0)) / step))
    for index in range(count):
        at = min(start, 0.0) + index * step
        age = at - start
        current = -gm * vin + (peak * (math.exp(-age / FALL) - math.exp(-age / RISE)) if age > 0 else 0.0)
        if at < 0.0:
            current -= cp / tp * node
        else:
            current += tail * math.tanh(node * cp / (tm * tail))
        node = max(-sat, min(sat, node + step * current / cp))
    return node


def test_clipped_window_known_answer(tmp_path):
    # once v sits at -cmp_sat the latch pulls back with only cp cmp_sat / tau-, so the late edge is
    # where the hit can no longer carry v across zero before the hand-off
    p = dict(linear(), cmp_sat=0.3)
    vin, charge = 17.6e-3, 0.05e-12
    flips = lambda t: clipped_node(p, vin, charge, t) > 0
    edges = bisect(flips, ((-0.3e-9, -1.5e-9), (-0.3e-9, 1.2e-9)), 1e-12)
    found = model_window(p, "sp", "up", 1, charge, vin, str(tmp_path))
    assert found[0] == pytest.approx(edges[0], abs=6e-12)
    assert found[1] == pytest.approx(edges[1], abs=6e-12)

    # without the clip the late edge comes far earlier
    free = model_window(linear(), "sp", "up", 1, charge, vin, str(tmp_path))
    assert found[1] > free[1] + 100e-12


def released_node(p, vin, charge, start):
    """v(sp) - v(sn) at the hand-off with a release phase of td at tau_r between track and latch."""
    tp, tm, tr, td = p["cmp_tau_plus"], p["cmp_tau_minus"], p["cmp_tau_release"], p["cmp_latch_delay"]
    cp, handoff = p["cmp_cp"], p["cmp_handoff"]
    rate = p["cmp_gm"] * vin / cp
    released = -rate * tr + (-rate * tp + rate * tr) * math.exp(-td / tr)
    growth = math.exp((handoff - td) / tm)
    signal = (released - rate * tm) * growth + rate * tm
    response = 0.0
    for tau, weight in ((FALL, 1.0), (RISE, -1.0)):
        response += weight * (math.exp(-td / tr) * growth * piece(tau, 1 / tp, -math.inf, 0.0, start)
                              + math.exp(-td / tr) * growth * piece(tau, 1 / tr, 0.0, td, start)
                              + math.exp(handoff / tm) * piece(tau, -1 / tm, td, handoff, start))
    return signal + charge * response / (cp * (FALL - RISE))


def released_window(p, vin, charge):
    flips = lambda t: (released_node(p, vin, charge, t) > 0) != (released_node(p, vin, 0.0, t) > 0)
    inside = [t for t in (i * 1e-12 for i in range(-3000, 2000)) if flips(t)]
    edges = []
    for inner, outer in ((inside[0], inside[0] - 1e-12), (inside[-1], inside[-1] + 1e-12)):
        while abs(inner - outer) > 1e-13:
            middle = (inner + outer) / 2
            inner, outer = (middle, outer) if flips(middle) else (inner, middle)
        edges.append((inner + outer) / 2)
    return tuple(edges)


def test_release_phase_known_answer(tmp_path):
    p = dict(linear(), cmp_latch_delay=250e-12, cmp_tau_release=150e-12)
    expected = released_window(p, 17.6e-3, 0.05e-12)
    found = model_window(p, "sp", "up", 1, 0.05e-12, 17.6e-3, str(tmp_path))
    assert found[0] == pytest.approx(expected[0], abs=6e-12)
    assert found[1] == pytest.approx(expected[1], abs=6e-12)

    # the analytic form without a release phase is the one the linear tests use
    bare = dict(p, cmp_latch_delay=0.0)
    assert released_window(bare, 17.6e-3, 0.05e-12) == pytest.approx(analytic_window(bare, 17.6e-3, 0.05e-12),
                                                                      abs=1e-12)

    # doubling either release figure moves the answer by more than the tolerance
    for name in ("cmp_latch_delay", "cmp_tau_release"):
        wrong = released_window(dict(p, **{name: 2 * p[name]}), 17.6e-3, 0.05e-12)
        assert max(abs(found[0] - wrong[0]), abs(found[1] - wrong[1])) > 12e-12


def test_release_parameters_missing_or_out_of_range_fail(tmp_path):
    for change in ({"cmp_latch_delay": None}, {"cmp_tau_release": None}, {"cmp_latch_delay": -1e-12},
                   {"cmp_latch_delay": 1.2e-9}, {"cmp_tau_release": 0.0}):
        p = linear()
        for name, value in change.items():
            if value is None:
                del p[name]
            else:
                p[name] = value
        with pytest.raises(SearchError):
            model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))


# node limits near those measured at ss_cold, on the linear comparator with a release phase
LIMITS = {"cmp_up_headroom": 0.59, "cmp_up_current": 60e-6, "cmp_up_conductance": 0.76e-3, "cmp_down_peak": 0.35}


def limited_params():
    return dict(linear(), cmp_latch_delay=200e-12, cmp_tau_release=150e-12, **LIMITS)


def stepped_sides(p, vin, charge, start, node, polarity, step=0.05e-12):
    """v(sp) - v(sn) at the hand-off, by explicit Euler with each node on its own before the latch."""
    gm, cp, tp, tr, td = (p[name] for name in ("cmp_gm", "cmp_cp", "cmp_tau_plus", "cmp_tau_release",
                                                "cmp_latch_delay"))
    latch_gm, latch_cp = p.get("cmp_latch_gm", gm), p.get("cmp_latch_cp", cp)
    tail, tau_minus, sat = p["cmp_tail"], p["cmp_tau_minus"], p["cmp_sat"]
    headroom, recovery, conductance, down = (p[name] for name in LIMITS)
    peak = charge / (FALL - RISE)
    sides = {"sp": -gm * vin / 2 * tp / cp, "sn": gm * vin / 2 * tp / cp}
    drives = {"sp": -gm * vin / 2, "sn": gm * vin / 2}
    sign = 1.0 if polarity == "up" else -1.0
    begin = min(start, 0.0)
    count = int(round((p["cmp_handoff"] - begin) / step))
    node_value = None
    for index in range(count):
        at = begin + index * step
        age = at - start
        hit = peak * (math.exp(-age / FALL) - math.exp(-age / RISE)) if age > 0 else 0.0
        if at < td:
            tau = tp if at < 0 else tr
            for side in sides:
                level = sides[side]
                restoring = cp / tau * level
                if level > 0:
                    restoring = min(restoring, recovery) + conductance * max(0.0, level - headroom)
                current = drives[side] - restoring + (sign * hit if side == node else 0.0)
                sides[side] = max(-down, level + step * current / cp)
            continue
        if node_value is None:
            node_value = sides["sp"] - sides["sn"]
        toward = sign if node == "sp" else -sign
        regeneration = tail * math.tanh(node_value * latch_cp / (tau_minus * tail))
        node_value += step * (-latch_gm * vin + toward * hit + regeneration) / latch_cp
        node_value = max(-sat, min(sat, node_value))
    return node_value


def stepped_window(p, vin, charge, node, polarity):
    flips = lambda t: stepped_sides(p, vin, charge, t, node, polarity) > 0
    return bisect(flips, ((-0.3e-9, -2.0e-9), (-0.3e-9, 1.2e-9)), 1e-12)


@pytest.mark.parametrize("node, polarity", [("sp", "up"), ("sn", "down")])
def test_node_limits_known_answer(tmp_path, node, polarity):
    p = limited_params()
    expected = stepped_window(p, 17.6e-3, 0.1e-12, node, polarity)
    found = model_window(p, node, polarity, 1, 0.1e-12, 17.6e-3, str(tmp_path))
    assert found[0] == pytest.approx(expected[0], abs=6e-12)
    assert found[1] == pytest.approx(expected[1], abs=6e-12)


def test_up_hit_wider_than_down_hit(tmp_path):
    # the node pushed up comes back at i_up, so an earlier up hit still reaches the edge
    p = limited_params()
    up = model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    down = model_window(p, "sn", "down", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    assert up[0] < down[0] - 100e-12
    assert up[1] - up[0] > down[1] - down[0] + 100e-12

    # on a negative input the nodes swap roles
    assert model_window(p, "sn", "up", -1, 0.1e-12, 17.6e-3, str(tmp_path)) == pytest.approx(up, abs=5e-12)
    assert model_window(p, "sp", "down", -1, 0.1e-12, 17.6e-3, str(tmp_path)) == pytest.approx(down, abs=5e-12)


def test_each_limit_acts_on_its_own_polarity(tmp_path):
    p = limited_params()
    free = dict(p, cmp_up_headroom=1e3, cmp_up_current=1e3, cmp_up_conductance=1e3, cmp_down_peak=1e3)
    windows = {}
    for label, values in (("limited", p), ("free", free), ("up only", dict(free, cmp_up_headroom=0.59,
                          cmp_up_current=60e-6, cmp_up_conductance=0.76e-3)), ("down only", dict(free, cmp_down_peak=0.05))):
        windows[label] = {hit: model_window(values, *hit, 1, 0.1e-12, 17.6e-3, str(tmp_path))
                          for hit in (("sp", "up"), ("sn", "down"))}
    assert windows["up only"][("sp", "up")] == pytest.approx(windows["limited"][("sp", "up")], abs=1e-12)
    assert windows["up only"][("sn", "down")] == pytest.approx(windows["free"][("sn", "down")], abs=1e-12)
    assert windows["down only"][("sp", "up")] == pytest.approx(windows["free"][("sp", "up")], abs=1e-12)
    # the hit's tail sets the early edge of a down hit, so only a clamp well inside its swing moves it
    assert windows["down only"][("sn", "down")][0] > windows["free"][("sn", "down")][0] + 30e-12


@pytest.mark.parametrize("extra", [{}, {"cmp_latch_delay": 200e-12, "cmp_tau_release": 150e-12},
                                   {"cmp_tail": 130e-6}])
def test_limits_out_of_reach_give_the_single_node(tmp_path, extra):
    # with the limits far away both hits are the same hit of one differential node, as before them
    p = dict(linear(), **extra)
    free = dict(p, cmp_up_headroom=1e3, cmp_up_current=1e3, cmp_up_conductance=1e3, cmp_down_peak=1e3)
    before = model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    for node, polarity in (("sp", "up"), ("sn", "down")):
        assert model_window(free, node, polarity, 1, 0.1e-12, 17.6e-3, str(tmp_path)) == pytest.approx(before,
                                                                                                      abs=1e-12)
    if not extra:
        expected = analytic_window(p, 17.6e-3, 0.1e-12)
        assert before[0] == pytest.approx(expected[0], abs=6e-12)
        assert before[1] == pytest.approx(expected[1], abs=6e-12)


@pytest.mark.parametrize("name", list(LIMITS))
def test_node_limit_out_of_range_fails(tmp_path, name):
    for value in (0.0, -1.0):
        with pytest.raises(SearchError):
            model_window(dict(limited_params(), **{name: value}), "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))


# the latch state measured at ss_hot, on the limited comparator
LATCH_STATE = {"cmp_latch_gm": 0.77e-3, "cmp_latch_cp": 46e-15}


def test_latch_state_known_answer(tmp_path):
    p = dict(limited_params(), **LATCH_STATE)
    expected = stepped_window(p, 17.6e-3, 0.1e-12, "sn", "down")
    found = model_window(p, "sn", "down", 1, 0.1e-12, 17.6e-3, str(tmp_path))
    assert found[0] == pytest.approx(expected[0], abs=6e-12)
    assert found[1] == pytest.approx(expected[1], abs=6e-12)

    # the track values in their place, or either figure doubled, move an edge by more than the tolerance
    for wrong in ({}, {"cmp_latch_gm": 1.54e-3}, {"cmp_latch_cp": 92e-15}):
        other = model_window(dict(p, **wrong) if wrong else limited_params(), "sn", "down", 1, 0.1e-12, 17.6e-3,
                             str(tmp_path))
        assert max(abs(found[0] - other[0]), abs(found[1] - other[1])) > 12e-12


@pytest.mark.parametrize("name", list(LATCH_STATE))
def test_latch_state_missing_or_out_of_range(tmp_path, name):
    # a file from before the latch state runs the latch phase on the track values
    p = dict(limited_params(), **LATCH_STATE)
    del p[name]
    track = {"cmp_latch_gm": p["cmp_gm"], "cmp_latch_cp": p["cmp_cp"]}[name]
    assert model_window(p, "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path)) == pytest.approx(
        model_window(dict(p, **{name: track}), "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path)), abs=1e-12)
    for value in (0.0, -1.0):
        with pytest.raises(SearchError):
            model_window(dict(p, **{name: value}), "sp", "up", 1, 0.1e-12, 17.6e-3, str(tmp_path))


# figures measured at ss_hot before the latch state; the down hit of 0.01 pC at 20.6 mV opens a
# window of about 75 ps after the edge, between every one of the search's first candidates
NARROW = {"cmp_gm": 0.8341e-3, "cmp_cp": 48.35e-15, "cmp_tau_plus": 99.81e-12, "cmp_tau_minus": 187.9e-12,
          "cmp_latch_delay": 250.6e-12, "cmp_tau_release": 207.9e-12, "cmp_tail": 36.79e-6, "cmp_handoff": 639.2e-12,
          "cmp_sat": 0.5517, "cmp_edge_delay": 258.5e-12, "cmp_up_headroom": 0.5172, "cmp_up_current": 56.23e-6,
          "cmp_up_conductance": 0.679e-3, "cmp_down_peak": 0.3468}


def scanned_window(p, vin, charge, node, polarity, low, high, step=0.1e-12):
    flips = lambda t: stepped_sides(p, vin, charge, t, node, polarity, step) > 0
    inside = [t for t in (low + k * 10e-12 for k in range(int(round((high - low) / 10e-12)) + 1)) if flips(t)]
    return bisected_edges(flips, inside, 10e-12, 1e-12)


def test_narrow_window_between_the_candidates_is_found(tmp_path):
    expected = scanned_window(NARROW, 20.6e-3, 0.01e-12, "sn", "down", -0.1e-9, 0.3e-9)
    assert 0.0 < expected[0] < expected[1] < NARROW["cmp_handoff"] / 2
    assert expected[1] - expected[0] < 100e-12
    found = model_window(NARROW, "sn", "down", 1, 0.01e-12, 20.6e-3, str(tmp_path))
    assert found[0] == pytest.approx(expected[0], abs=6e-12)
    assert found[1] == pytest.approx(expected[1], abs=6e-12)
