import pathlib
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import hot_codes  # noqa: E402


def test_committed_deck_matches_its_generator(tmp_path):
    fresh = tmp_path / "hot_codes.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "hot_codes.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "benches" / "hot_codes.sp").read_text()


def test_the_seed_fixes_the_inputs():
    assert hot_codes.codes() == hot_codes.codes(hot_codes.SEED)
    assert hot_codes.codes(hot_codes.SEED + 1) != hot_codes.codes()


def test_inputs_cover_both_ends_the_quarters_and_mid_scale():
    chosen = hot_codes.codes()
    assert len(chosen) >= 16 and len(set(chosen)) == len(chosen)
    assert sum(2 <= code <= 40 for code in chosen) >= 5
    assert sum(983 <= code <= 1021 for code in chosen) >= 5
    assert any(236 <= code <= 276 for code in chosen)
    assert any(748 <= code <= 788 for code in chosen)
    assert any(491 <= code <= 531 for code in chosen)

    # a 2 LSB error must still show, so no input sits within 2 codes of saturation
    assert min(chosen) >= 2 and max(chosen) <= 1021


def test_groups_deal_every_input_once_in_equal_groups():
    dealt = hot_codes.groups()
    assert len(dealt) == hot_codes.GROUPS
    assert len({len(group) for group in dealt}) == 1
    assert sorted(code for group in dealt for code in group) == sorted(hot_codes.codes())

    # each group leaps across the range between one conversion and the next
    for group in dealt:
        assert group[0] <= 40 and group[1] >= 983

    # every group reaches both ends, so a group lost from a run still leaves each end covered
    for group in dealt:
        assert min(group) <= 40 and max(group) >= 983


def test_deck_selects_each_group_and_guards_the_rest():
    text = hot_codes.deck()
    dealt = hot_codes.groups()
    for slot in range(len(dealt[0])):
        line = next(line for line in text.splitlines() if line.startswith(f".param code{slot} "))
        for index, group in enumerate(dealt):
            assert f"group == {index} ? {group[slot]} :" in line
    assert "group <= 3" in text
    assert text.index("if group_level > 0.5") < text.index("wrdata codes.txt")


def test_unequal_groups_are_refused(monkeypatch):
    monkeypatch.setattr(hot_codes, "BANDS", [("low end", 2, 40, 5)])
    with pytest.raises(ValueError):
        hot_codes.deck()


def test_alternate_takes_the_ends_in_turn():
    assert hot_codes.alternate([500, 3, 1000, 20]) == [3, 1000, 20, 500]
    assert hot_codes.alternate([1000, 20, 500, 3]) == [3, 1000, 20, 500]
    assert hot_codes.alternate([7]) == [7]


def test_far_code_is_furthest_from_the_last_either_way():
    assert hot_codes.far_code([3, 1000, 20, 500]) == 1000
    assert hot_codes.far_code([1000, 3, 500, 20]) == 1000
    assert hot_codes.far_code([3, 1000, 980]) == 3
    assert hot_codes.far_code([1000, 3, 40]) == 1000


def test_last_conversion_also_sees_its_input_move():
    text = hot_codes.deck()
    slots = len(hot_codes.groups()[0])
    line = next(line for line in text.splitlines() if line.startswith(f".param code{slots} "))
    for index, group in enumerate(hot_codes.groups()):
        assert f"group == {index} ? {hot_codes.far_code(group)} :" in line
    assert f"t{slots} vd{slots - 1} {{t{slots} + 10n}} vd{slots}" in text
    assert f".param stop = {{t{slots} + 0.5u}}" in text


def test_scratch_deck_with_the_ideal_reference_matches_its_generator(tmp_path):
    fixture = "tests/cases/hot_codes/converter_fixture_ideal_vref.spice"
    fresh = tmp_path / "hot_codes_ideal_vref.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "hot_codes.py"), str(fresh), fixture], check=True)
    assert fresh.read_text() == (ROOT / "tests" / "cases" / "hot_codes" / "hot_codes_ideal_vref.sp").read_text()
    assert f".include {fixture}" in fresh.read_text()
    assert "rref vref_source vref 1e-3" in (ROOT / fixture).read_text()


def test_post_line_expects_one_conversion_per_code_in_each_mode():
    config = tomllib.loads((ROOT / "signoff" / "skolatchsar.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "hot_codes")
    slots = len(hot_codes.groups()[0])
    assert bench["post"] == f"python3 benches/measure.py codes {slots} {slots}"


def test_row_reads_every_group_at_the_hot_fast_crossing():
    config = tomllib.loads((ROOT / "signoff" / "skolatchsar.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "hot_fast_codes")
    assert row["figure"] == "hot_codes.max_error_lsb"
    assert row["at"]["group"] == list(range(hot_codes.GROUPS))
    assert (row["at"]["temp"], row["at"]["vdd"], row["at"]["fast"]) == (105, 1.08, 1)
    assert row["corners"] == ["ff_cold"] and row["max"] == 1
