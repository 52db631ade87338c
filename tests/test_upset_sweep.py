import json
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from measure import LSB, MeasureError
from search import SearchError
from upset import NODES, combinations, scan_times, upset, windows_from_scan
import upset_plates
import upset_table

CASES = os.path.join(HERE, "cases")
EVENTS = {"track": 32.25e-9, "edge": 63.67e-9, "phi2_rise": 63.80e-9, "phi2_fall": 65.93e-9, "take": 94.75e-9}


def counting(function):
    calls = []

    def wrapped(t):
        calls.append(t)
        return function(t)
    return wrapped, calls


# scan and windows

def test_window_between_scan_points_to_5_ps():
    times = [i * 0.4e-9 for i in range(10)]
    early, late = 0.93e-9, 2.17e-9
    upset, calls = counting(lambda t: early < t < late)
    windows = windows_from_scan(times, [upset(t) for t in times], upset)
    assert len(windows) == 1
    assert windows[0]["early"] == pytest.approx(early, abs=5e-12)
    assert windows[0]["late"] == pytest.approx(late, abs=5e-12)
    assert not windows[0]["early_open"] and not windows[0]["late_open"]
    assert len(calls) < 30


def test_two_windows_kept_apart():
    times = [i * 0.4e-9 for i in range(12)]
    upset = lambda t: 0.5e-9 < t < 1.3e-9 or 3.1e-9 < t < 3.5e-9
    windows = windows_from_scan(times, [upset(t) for t in times], upset)
    assert [round(w["early"] * 1e9, 2) for w in windows] == [0.5, 3.1]
    assert [round(w["late"] * 1e9, 2) for w in windows] == [1.3, 3.5]


def test_window_reaching_either_end_is_flagged():
    times = [i * 0.4e-9 for i in range(6)]
    late_end = lambda t: t > 1.1e-9
    windows = windows_from_scan(times, [late_end(t) for t in times], late_end)
    assert windows[0]["late_open"] and windows[0]["late"] == times[-1]
    assert not windows[0]["early_open"]
    early_end = lambda t: t < 0.7e-9
    windows = windows_from_scan(times, [early_end(t) for t in times], early_end)
    assert windows[0]["early_open"] and windows[0]["early"] == times[0]


def test_no_flip_gives_no_window():
    times = [0.0, 1e-9, 2e-9]
    assert windows_from_scan(times, [False] * 3, lambda t: False) == []


def test_scan_that_does_not_match_fails():
    with pytest.raises(SearchError):
        windows_from_scan([0.0, 1e-9], [True], lambda t: True)
    with pytest.raises(SearchError):
        windows_from_scan([1e-9, 0.0, 2e-9], [False] * 3, lambda t: False)


def test_scan_times_cover_the_clock():
    times = scan_times(EVENTS)
    assert times == sorted(times)
    assert EVENTS["track"] < times[0] < EVENTS["track"] + 1e-9
    assert EVENTS["take"] - 20e-12 < times[-1] < EVENTS["take"]
    dense = [t for t in times if EVENTS["edge"] - 1.5e-9 < t < EVENTS["phi2_fall"] + 0.5e-9]
    assert max(b - a for a, b in zip(dense, dense[1:])) == pytest.approx(0.4e-9, abs=1e-13)
    assert dense[-1] > EVENTS["phi2_fall"]


def test_scan_times_with_swapped_events_fail():
    swapped = dict(EVENTS, phi2_rise=EVENTS["phi2_fall"], phi2_fall=EVENTS["phi2_rise"])
    with pytest.raises(SearchError):
        scan_times(swapped)
    with pytest.raises(SearchError):
        scan_times(dict(EVENTS, take=EVENTS["track"]))


def diffusions(cell):
    # drains and sources of nmos are n+ (down), of pmos p+ in an n-well (up)
    collected, ports = {}, []
    with open(os.path.join(HERE, "..", "ip", f"{cell}.spice")) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                ports = fields[2:]
            if not fields or not fields[0].upper().startswith("XM"):
                continue
            drain, _, source = fields[1:4]
            polarity = "down" if "nmos" in fields[5] else "up"
            for node in (drain, source):
                collected.setdefault(node, set()).add(polarity)
    return collected, ports


def test_polarities_follow_the_core_netlist():
    collected, core_ports = diffusions("comparator_core")

    # the bias block's diffusions on a net that it shares with the core
    bias, bias_ports = diffusions("bias")
    for node in set(core_ports) & set(bias_ports) & set(bias) - {"vdd", "vss"}:
        collected.setdefault(node, set()).update(bias[node])

    for node, (polarities, _) in NODES.items():
        assert set(polarities) == collected[node], node
    for node in set(collected) - set(NODES):
        assert node in ("vdd", "vss"), node


def test_upset_judged_on_the_side_of_the_input():
    assert not upset(1.19, 0.01, 1, 1.2)
    assert upset(1.19, 0.01, -1, 1.2)
    assert not upset(0.01, 1.19, -1, 1.2)
    assert upset(0.01, 1.19, 1, 1.2)


def test_unresolved_output_is_an_upset():
    # 0.85 V is above half of 1.2 V but inside the quarter-supply margin
    assert upset(0.85, 0.01, 1, 1.2)
    assert upset(1.19, 0.35, 1, 1.2)
    assert not upset(0.85, 0.01, 1, 1.08)
    with pytest.raises(SearchError):
        upset(1.19, 0.01, 0, 1.2)


def test_combinations_and_unknown_node():
    chosen = combinations(["vsw", "sp"])
    assert chosen == [("vsw", "up", 1), ("vsw", "up", -1), ("sp", "down", 1), ("sp", "down", -1),
                      ("sp", "up", 1), ("sp", "up", -1)]
    with pytest.raises(SearchError):
        combinations(["spp"])


# table

def test_widest_in_both_orders():
    entries = [("sp up", -0.7e-9, 0.43e-9), ("vsw up", -0.5e-9, 0.4e-9), ("outp down", 30.9e-9, 31.05e-9)]
    assert upset_table.widest(entries)[0] == "sp up"
    assert upset_table.widest(list(reversed(entries)))[0] == "sp up"
    with pytest.raises(upset_table.TableError):
        upset_table.widest([("bad", 1e-9, 0.0)])
    with pytest.raises(upset_table.TableError):
        upset_table.widest([])


def place(root, corner, fast, case):
    folder = os.path.join(root, f"{corner}-{fast}", "spec", "upset_sweep", f"{corner}_fast_{fast}.0")
    os.makedirs(folder)
    with open(os.path.join(CASES, case)) as handle:
        record = json.load(handle)
    record["corner"], record["fast"] = corner, fast
    with open(os.path.join(folder, "sweep.json"), "w") as handle:
        json.dump(record, handle)


def place_plates(root):
    folder = os.path.join(root, "plates", "spec", "upset_plates", "tt")
    os.makedirs(folder)
    shutil.copy(os.path.join(CASES, "sweep_plates.json"), os.path.join(folder, "plates.json"))


@pytest.fixture
def no_model(monkeypatch):
    monkeypatch.setattr(upset_table, "model_windows", lambda records, root, failures: None)


def test_model_cells():
    model = {("tt", 1, "sp", "up", 1): (-0.7e-9, 0.5e-9), ("tt", 1, "sn", "up", 1): None,
             ("tt", 1, "sn", "down", 1): "failed"}
    assert upset_table.model_text(model, ("tt", 1, "sp", "up", 1)) == "-0.700 to +0.500"
    assert upset_table.model_text(model, ("tt", 1, "sn", "up", 1)) == "no upset"
    assert upset_table.model_text(model, ("tt", 1, "sn", "down", 1)) == "failed"
    assert upset_table.model_text(model, ("tt", 0, "sp", "up", 1)) == "no parameters"
    assert upset_table.model_text(model, ("tt", 1, "lp", "up", 1)) == "not covered"
    assert upset_table.model_text(None, ("tt", 1, "sp", "up", 1)) == ""


def test_table_from_good_runs(tmp_path, no_model):
    for corner, fast in upset_table.RUNS:
        place(str(tmp_path), corner, fast, "sweep_tt_fast.json")
    place_plates(str(tmp_path))
    output = tmp_path / "table.md"
    assert upset_table.main(["upset_table.py", str(tmp_path), str(output)]) == 0
    text = output.read_text()
    assert text.splitlines()[2] == upset_table.GENERATED
    assert "| sp | up | +17.6 mV | fast | tt | -0.695 to +0.433 | 1.128 |" in text
    assert "+31.069 (reaches the bracket)" in text
    assert "| sp | down | +17.6 mV | tt fast, ss_cold fast, tt slow, ss_cold slow |" in text
    assert "| tt | fast | sp up +17.6 mV | 1.128 | sp up +17.6 mV | -0.695 to +0.433 | 1.128 |" in text
    assert "No window is wider than 2 ns." in text
    assert "| top_p | down | +10.0 | 0 | 624 | 600 | +24 | -24.60 | +23.8 |" in text
    assert "None of the runs failed." in text


def test_missing_run_fails_and_is_written_down(tmp_path, no_model):
    for corner, fast in upset_table.RUNS[:-1]:
        place(str(tmp_path), corner, fast, "sweep_tt_fast.json")
    place_plates(str(tmp_path))
    output = tmp_path / "table.md"
    assert upset_table.main(["upset_table.py", str(tmp_path), str(output)]) == 1
    assert "| ss_cold slow |" in output.read_text()


def test_garbled_run_fails(tmp_path, no_model):
    for corner, fast in upset_table.RUNS:
        place(str(tmp_path), corner, fast, "sweep_garbled.json" if corner == "tt" and fast == 0 else "sweep_tt_fast.json")
    place_plates(str(tmp_path))
    output = tmp_path / "table.md"
    assert upset_table.main(["upset_table.py", str(tmp_path), str(output)]) == 1
    assert "not a number" in output.read_text()


def test_run_of_another_corner_fails(tmp_path):
    with open(os.path.join(CASES, "sweep_tt_fast.json")) as handle:
        record = json.load(handle)
    with pytest.raises(upset_table.TableError):
        upset_table.check_sweep(record, "ss_cold", 1)


# top plates

def test_hits_read_from_the_deck():
    with open(os.path.join(CASES, "sweep_plates_deck.sp")) as handle:
        text = handle.read()
    hits = upset_plates.read_deck(text)
    assert hits == [("xhit2", "top_p", "down", pytest.approx(2.155e-6)),
                    ("xhit7", "top_p", "up", pytest.approx(7.315e-6)),
                    ("xhit10", "vcm", "down", pytest.approx(10.305e-6))]
    assert upset_plates.hit_charge(text) == pytest.approx(0.1e-12, rel=1e-9)


def test_hit_of_the_wrong_charge_fails():
    with open(os.path.join(CASES, "sweep_plates_skewed.sp")) as handle:
        text = handle.read()
    assert upset_plates.hit_charge(text) == pytest.approx(0.2e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        upset_plates.read_deck(text)


def test_the_bench_deck_carries_the_charge():
    with open(os.path.join(HERE, "..", "benches", "upset_plates.sp")) as handle:
        text = handle.read()
    assert upset_plates.hit_charge(text) == pytest.approx(0.1e-12, rel=1e-3)
    assert len(upset_plates.read_deck(text)) == 9


def test_missing_or_garbled_hits_fail():
    with pytest.raises(MeasureError):
        upset_plates.read_hits("no hits here\n.end\n")
    with pytest.raises(MeasureError):
        upset_plates.read_hits("xhit1 a 0 hit t0=2x\n")
    with pytest.raises(MeasureError):
        upset_plates.read_hits("xhit1 a b hit t0=2u\n")
    with pytest.raises(MeasureError):
        upset_plates.hit_charge("xhit1 a 0 hit t0=2u\n")
    with pytest.raises(MeasureError):
        upset_plates.hit_charge(".subckt hit node sink t0=1\nihit node sink pwl(0 0 {t1} 0 {t1+1p} 1m {t1+2p} 0)\n.ends\n")
    with pytest.raises(MeasureError):
        upset_plates.hit_charge(".subckt hit node sink t0=1\nihit node sink pwl(0 0 {t0} 0 {t0+1p} 1m)\n.ends\n")


def conversions_table(codes, hit_conversion, step):
    """Three 1 us conversions on a 10 ns grid: sampling ends 300 ns in, strobes every 62.5 ns, valid at 920 ns."""
    vdd = 1.2
    table = {name: [] for name in upset_plates.COLUMNS}
    table["time"] = []
    for index in range(300):
        t = index * 10e-9
        number, inside = divmod(index, 100)
        local = inside * 10e-9
        table["time"].append(t)
        table["valid"].append(vdd if 920e-9 <= local < 980e-9 else 0.0)
        table["sample"].append(vdd if local < 300e-9 else 0.0)
        table["strobe"].append(vdd if local > 330e-9 and (local - 330e-9) % 62.5e-9 < 31e-9 else 0.0)
        plate = 0.75 + (step if number == hit_conversion and local >= 320e-9 else 0.0)
        table["top_p"].append(plate)
        table["top_n"].append(0.75)
        code = codes[number] if local >= 920e-9 else codes[number - 1] if number else 0
        for bit in range(10):
            table[f"data{bit}"].append(vdd if code >> bit & 1 else 0.0)
    return table


def test_plate_step_and_code_error():
    table = conversions_table([600, 624, 600], 1, -0.025)
    hits = [("ihit1", "top_p", "down", 1.315e-6)]
    entry = upset_plates.analyse(table, hits, 1.2)[0]
    assert entry["error_lsb"] == 24 and entry["code"] == 624 and entry["unhit"] == 600
    assert entry["from_sampling_ns"] == pytest.approx(20.0, abs=0.5)
    assert entry["decided"] == 0
    assert entry["plate_mv"] == pytest.approx(-25.0, abs=0.01)
    # a top plate pulled down imitates a higher input, so the code rises
    assert entry["input_lsb"] == pytest.approx(0.025 / 0.587 / LSB, rel=1e-3)


def test_unhit_codes_that_differ_fail():
    table = conversions_table([600, 624, 601], 1, -0.025)
    with pytest.raises(MeasureError):
        upset_plates.analyse(table, [("ihit1", "top_p", "down", 1.315e-6)], 1.2)


def test_two_hits_in_one_conversion_fail():
    table = conversions_table([600, 624, 600], 1, -0.025)
    hits = [("ihit1", "top_p", "down", 1.315e-6), ("ihit2", "top_n", "up", 1.5e-6)]
    with pytest.raises(MeasureError):
        upset_plates.analyse(table, hits, 1.2)


def test_scan_skew_between_the_inputs():
    with open(os.path.join(CASES, "sweep_tt_fast.json")) as handle:
        record = json.load(handle)
    record["scan"]["-1"] = [t + 3e-12 if i == 2 else t for i, t in enumerate(record["scan"]["-1"])]
    assert upset_table.scan_skew(record) == pytest.approx(3e-12)
    record["scan"]["-1"].pop()
    with pytest.raises(upset_table.TableError):
        upset_table.scan_skew(record)


def test_wall_time_written_and_garbled_wall_fails(tmp_path, no_model):
    for corner, fast in upset_table.RUNS:
        place(str(tmp_path), corner, fast, "sweep_tt_fast.json")
    place_plates(str(tmp_path))
    output = tmp_path / "table.md"
    assert upset_table.main(["upset_table.py", str(tmp_path), str(output), "--wall", "9000"]) == 0
    assert "took 2.5 hours of wall time" in output.read_text()
    with pytest.raises(upset_table.TableError):
        upset_table.main(["upset_table.py", str(tmp_path), str(output), "--wall", "2.5h"])


def test_model_without_parameters_is_a_failure(tmp_path):
    with open(os.path.join(CASES, "sweep_tt_fast.json")) as handle:
        record = json.load(handle)
    failures = []
    model = upset_table.model_windows([record], str(tmp_path), failures)
    assert model == {}
    assert failures and failures[0][0] == "model tt fast"
    assert upset_table.model_text(model, ("tt", 1, "sp", "up", 1)) == "no parameters"


def test_garbled_plates_fail_and_are_written_down(tmp_path, no_model):
    for corner, fast in upset_table.RUNS:
        place(str(tmp_path), corner, fast, "sweep_tt_fast.json")
    place_plates(str(tmp_path))
    path = tmp_path / "plates" / "spec" / "upset_plates" / "tt" / "plates.json"
    record = json.loads(path.read_text())
    record["hits"][0]["plate_mv"] = "24.6 mV"
    path.write_text(json.dumps(record))
    output = tmp_path / "table.md"
    assert upset_table.main(["upset_table.py", str(tmp_path), str(output)]) == 1
    text = output.read_text()
    assert "The whole-conversion runs with hits on the top plates failed" in text
    assert "| top plates |" in text


def test_table_refuses_a_garbled_job_count(tmp_path):
    output = str(tmp_path / "table.md")
    for count in ("two", "0", ""):
        with pytest.raises(upset_table.TableError):
            upset_table.main(["upset_table.py", str(tmp_path), output, "--wall", "10", "--jobs", count])
    assert not os.path.exists(output)
