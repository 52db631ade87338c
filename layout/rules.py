import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_REACH = 20.0
CIRCLE_POINTS = 256

# metal, width above which a line is wide, run above which the space applies, and the space (um)
WIDE_SPACE = [("Metal1", 0.30, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.60)]
WIDE_SPACE += [(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_SPACE += [(f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)]
WIDE_SPACE += [("TopMetal2", 5.0, 50.0, 5.0)]


class CannotCheck(Exception):
    pass


def layer_map():
    """Drawing layers of the PDK's layer table by name, as (layer, datatype)."""
    if "PDK_ROOT" not in os.environ:
        raise CannotCheck("PDK_ROOT is not set, so the layer table can't be found")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotCheck(f"can't read the layer table {path}: {error}") from None
    found = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name", ""), entry.findtext("source", "")
        match = re.fullmatch(r"(\w+)\.drawing", name)
        numbers = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if match and numbers:
            found[match[1]] = (int(numbers[1]), int(numbers[2]))
    wanted = {"Activ", "pSD", "NWell", "TopMetal2"} | {f"Metal{n}" for n in range(1, 6)}
    if wanted - set(found):
        raise CannotCheck(f"the layer table {path} lacks {sorted(wanted - set(found))}")
    return found


def read_layout(path):
    if not Path(path).is_file():
        raise CannotCheck(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotCheck(f"can't read {path}: {error}") from None
    return layout


def pick_cell(layout, name=None):
    if name:
        if not layout.has_cell(name):
            raise CannotCheck(f"the layout has no cell {name}")
        return layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CannotCheck(f"the layout has {len(tops)} top cells; name the one to check")
    return tops[0]


def cell_from_netlist(path, layout):
    """The subcircuit of the netlist that the layout holds."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CannotCheck(f"can't read the netlist {path}: {error}") from None
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)
    found = [name for name in names if layout.has_cell(name)]
    if not found:
        raise CannotCheck(f"no subcircuit of {path} is a cell of the layout")
    return found[0]


def region(layout, cell, layers, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name]))).merged()


def disc(radius):
    """A polygon inside the circle of this radius, so that a tie never seems nearer than it is."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def far_from_ties(layout, cell, layers):
    """Parts of N+ outside every n-well that lie more than TIE_REACH from a substrate tie."""
    active, psd, nwell = (region(layout, cell, layers, name) for name in ("Activ", "pSD", "NWell"))
    nplus = (active - psd - nwell).merged()
    ties = ((active & psd) - nwell).merged()
    reach = round(TIE_REACH / layout.dbu)
    covered = db.Region()
    if not ties.is_empty():
        covered = ties.minkowski_sum(disc(reach)).merged()
    return (nplus - covered).merged()


def wide_space(layout, cell, layers):
    """Spaces beside wide lines that are narrower than their rule, as (metal, space, edge pair)."""
    found = []
    for name, width, run, space in WIDE_SPACE:
        metal = region(layout, cell, layers, name)
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
                                       round(run / layout.dbu) + 1)
        found += [(name, space, pair) for pair in pairs.each()]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a layout.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="take the cell's name from this netlist's subcircuits")
    arguments = parser.parse_args(argv)
    try:
        layers = layer_map()
        layout = read_layout(arguments.gds)
        name = arguments.cell
        if arguments.netlist and not name:
            name = cell_from_netlist(arguments.netlist, layout)
        cell = pick_cell(layout, name)
        far = far_from_ties(layout, cell, layers)
        spaces = wide_space(layout, cell, layers)
    except CannotCheck as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"LU.b: N+ at {box} lies over {TIE_REACH:g} um from every substrate tie", file=sys.stderr)
    for name, space, pair in spaces:
        box = pair.bbox().to_dtype(layout.dbu)
        print(f"{name}: {pair.distance() * layout.dbu:.3f} um beside a wide line at {box}, under {space:g} um",
              file=sys.stderr)
    print(f"lub_violations = {far.count()}")
    print(f"wide_space_violations = {len(spaces)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
