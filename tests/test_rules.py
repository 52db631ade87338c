import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


def write(path, shapes):
    """Boxes (layer, x1, y1, x2, y2) in um, drawn into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def figures(path, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = int(value)
    return done.returncode, values


def tie(x):
    return [(ACTIV, x, 0.0, x + 1.0, 1.0), (PSD, x - 0.03, -0.03, x + 1.03, 1.03)]


def nplus(x1, x2):
    return [(ACTIV, x1, 0.0, x2, 1.0)]


def test_nplus_inside_the_reach_of_a_tie_passes(tmp_path):
    code, values = figures(write(tmp_path / "near.gds", tie(0.0) + nplus(19.0, 20.5)))
    assert code == 0
    assert values["lub_violations"] == 0


def test_nplus_half_a_micron_too_far_fails(tmp_path):
    code, values = figures(write(tmp_path / "far.gds", tie(0.0) + nplus(21.5, 23.0)))
    assert code == 0
    assert values["lub_violations"] == 1


def test_every_part_of_a_long_nplus_area_counts(tmp_path):
    code, values = figures(write(tmp_path / "long.gds", tie(0.0) + nplus(5.0, 40.0)))
    assert values["lub_violations"] == 1


def test_nplus_without_any_tie_fails(tmp_path):
    code, values = figures(write(tmp_path / "untied.gds", nplus(0.0, 1.0)))
    assert values["lub_violations"] == 1


def test_nplus_in_a_well_and_a_tie_in_a_well_do_not_count(tmp_path):
    well = [(NWELL, 25.0, -5.0, 60.0, 6.0)]
    assert figures(write(tmp_path / "well.gds", tie(0.0) + nplus(30.0, 32.0) + well))[1]["lub_violations"] == 0
    moved = tie(40.0) + nplus(0.0, 1.0) + well
    assert figures(write(tmp_path / "welltie.gds", moved))[1]["lub_violations"] == 1


def test_reach_is_measured_in_the_plane(tmp_path):
    # 14.2 um across and up is 20.08 um away, and 14.1 um across and up is 19.94 um
    far = tie(0.0) + [(ACTIV, 15.2, 15.2, 16.0, 16.0)]
    near = tie(0.0) + [(ACTIV, 14.9, 14.9, 15.1, 15.1)]
    assert figures(write(tmp_path / "diagonal_far.gds", far))[1]["lub_violations"] == 1
    assert figures(write(tmp_path / "diagonal_near.gds", near))[1]["lub_violations"] == 0


def wide_and_narrow(layer, wide, narrow, gap, run, wide_first=True):
    """A wide line and a narrow one beside it over a common run."""
    if wide_first:
        return [(layer, 0.0, 0.0, wide, run), (layer, wide + gap, 0.0, wide + gap + narrow, run)]
    return [(layer, 0.0, 0.0, narrow, run), (layer, narrow + gap, 0.0, narrow + gap + wide, run)]


@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_space_beside_a_wide_line_in_both_orders(tmp_path, wide_first):
    short = write(tmp_path / "short.gds", wide_and_narrow(METAL1, 0.5, 0.16, 0.21, 5.0, wide_first))
    enough = write(tmp_path / "enough.gds", wide_and_narrow(METAL1, 0.5, 0.16, 0.22, 5.0, wide_first))
    assert figures(short)[1]["wide_space_violations"] == 1
    assert figures(enough)[1]["wide_space_violations"] == 0


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path):
    exact = write(tmp_path / "exact.gds", wide_and_narrow(METAL1, 0.30, 0.16, 0.19, 5.0))
    wider = write(tmp_path / "wider.gds", wide_and_narrow(METAL1, 0.31, 0.16, 0.19, 5.0))
    assert figures(exact)[1]["wide_space_violations"] == 0
    assert figures(wider)[1]["wide_space_violations"] == 1


def test_a_short_run_is_exempt(tmp_path):
    short = write(tmp_path / "short.gds", wide_and_narrow(METAL1, 0.5, 0.16, 0.2, 0.9))
    long = write(tmp_path / "long.gds", wide_and_narrow(METAL1, 0.5, 0.16, 0.2, 1.1))
    assert figures(short)[1]["wide_space_violations"] == 0
    assert figures(long)[1]["wide_space_violations"] == 1


@pytest.mark.parametrize("wide_first", [True, False])
def test_upper_metals_take_the_larger_space(tmp_path, wide_first):
    short = write(tmp_path / "short.gds", wide_and_narrow(METAL3, 0.4, 0.2, 0.23, 5.0, wide_first))
    enough = write(tmp_path / "enough.gds", wide_and_narrow(METAL3, 0.4, 0.2, 0.24, 5.0, wide_first))
    narrow = write(tmp_path / "narrow.gds", wide_and_narrow(METAL3, 0.39, 0.2, 0.23, 5.0, wide_first))
    assert figures(short)[1]["wide_space_violations"] == 1
    assert figures(enough)[1]["wide_space_violations"] == 0
    assert figures(narrow)[1]["wide_space_violations"] == 0


def test_very_wide_lines_need_six_tenths(tmp_path):
    close = write(tmp_path / "close.gds", wide_and_narrow(METAL3, 11.0, 0.2, 0.59, 11.0))
    spaced = write(tmp_path / "spaced.gds", wide_and_narrow(METAL3, 11.0, 0.2, 0.60, 11.0))
    brief = write(tmp_path / "brief.gds", wide_and_narrow(METAL3, 11.0, 0.2, 0.59, 9.0))
    assert figures(close)[1]["wide_space_violations"] == 1
    assert figures(spaced)[1]["wide_space_violations"] == 0
    assert figures(brief)[1]["wide_space_violations"] == 0


def test_topmetal2_needs_five_microns_beside_a_long_wide_line(tmp_path):
    close = write(tmp_path / "close.gds", wide_and_narrow(TOPMETAL2, 6.0, 2.0, 4.9, 60.0, False))
    spaced = write(tmp_path / "spaced.gds", wide_and_narrow(TOPMETAL2, 6.0, 2.0, 5.0, 60.0, False))
    brief = write(tmp_path / "brief.gds", wide_and_narrow(TOPMETAL2, 6.0, 2.0, 4.9, 40.0, False))
    assert figures(close)[1]["wide_space_violations"] == 1
    assert figures(spaced)[1]["wide_space_violations"] == 0
    assert figures(brief)[1]["wide_space_violations"] == 0


def test_a_missing_layout_fails_without_figures(tmp_path):
    code, values = figures(tmp_path / "absent.gds")
    assert code != 0
    assert values == {}


def test_a_garbled_layout_fails_without_figures(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, values = figures(path)
    assert code != 0
    assert values == {}


def test_a_cell_named_by_the_netlist_is_checked(tmp_path):
    path = write(tmp_path / "named.gds", tie(0.0) + nplus(21.5, 23.0))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n.subckt case a b\n.ends\n")
    code, values = figures(path, "--netlist", str(netlist))
    assert code == 0 and values["lub_violations"] == 1
    netlist.write_text(".subckt other a b\n.ends\n")
    code, values = figures(path, "--netlist", str(netlist))
    assert code != 0 and values == {}


def test_layer_numbers_come_from_the_pdk_table():
    layers = rules.layer_map()
    assert layers["Activ"] == ACTIV and layers["pSD"] == PSD and layers["NWell"] == NWELL
    assert layers["Metal1"] == METAL1 and layers["Metal3"] == METAL3 and layers["TopMetal2"] == TOPMETAL2
