#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys
from xml.etree import ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = pathlib.PurePath("ihp-sg13g2", "sar_logic", "base")
SUPPLY_V = 1.2
CORNERS = ("slow", "fast")

# chip-level density rules, met by the chip's own fill and not by a block
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def only(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def last(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"{what}: no line found")
    return found[-1]


def read_timing(text, corner):
    """Worst slacks and electrical violations of one corner's timing log."""
    if only(text, r"^corner (\S+)$", "corner") != corner:
        raise ReportError(f"timing log is not of corner {corner}")
    return {
        "setup_slack_ns": float(only(text, rf"^worst slack max {NUMBER}$", "setup slack")),
        "hold_slack_ns": float(only(text, rf"^worst slack min {NUMBER}$", "hold slack")),
        "max_slew": int(only(text, r"^max slew violations (\d+)$", "max slew")),
        "max_cap": int(only(text, r"^max cap violations (\d+)$", "max cap")),
        "max_fanout": int(only(text, r"^max fanout violations (\d+)$", "max fanout")),
    }


def read_power(text):
    """Total power in watts from report_power."""
    total = only(text, rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%$", "total power")
    internal, switching, leakage, power = (float(value) for value in total)
    if power <= 0 or abs(internal + switching + leakage - power) > 1e-3 * power:
        raise ReportError(f"total power {power} does not add up")
    return power


def read_route(text):
    """Detailed-route DRC count and antenna violations after the final check."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("detailed routing did not complete")
    return {
        "route_drc": int(last(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", "route DRC")),
        "antenna_nets": int(last(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", "antenna nets")),
        "antenna_pins": int(last(text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", "antenna pins")),
    }


def read_drc(text):
    """KLayout DRC markers, split into block rules and chip-level density rules."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC database: {error}") from None
    if database.tag != "report-database" or database.find("items") is None:
        raise ReportError("DRC database has no items")
    block = density = 0
    for item in database.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError("DRC marker without a rule")
        if rule in DENSITY_RULES:
            density += 1
        else:
            block += 1
    return block, density


def figures(work):
    work = pathlib.Path(work)

    def read(path):
        try:
            return path.read_text()
        except OSError as error:
            raise ReportError(str(error)) from None

    timing = {corner: read_timing(read(work / f"timing_{corner}.log"), corner) for corner in CORNERS}
    route = read_route(read(work / "logs" / DESIGN / "5_2_route.log"))
    drc, density = read_drc(read(work / "reports" / DESIGN / "6_drc.lyrdb"))
    power = read_power(read(work / "timing_typical.log"))

    electrical = sum(timing[corner][kind] for corner in CORNERS for kind in ("max_slew", "max_cap", "max_fanout"))
    return {
        "setup_slack_ns": min(timing[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(timing[corner]["hold_slack_ns"] for corner in CORNERS),
        "violations": route["route_drc"] + route["antenna_nets"] + route["antenna_pins"] + electrical + drc,
        "route_drc": route["route_drc"],
        "antenna": route["antenna_nets"] + route["antenna_pins"],
        "electrical": electrical,
        "drc": drc,
        "density_rules": density,
        "logic_current_ua": power / SUPPLY_V * 1e6,
    }


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work.mkdir(parents=True, exist_ok=True)

    # the flow's own output stays out of the figures that this bench prints
    with open(work / "flow.log", "w") as log:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=log,
                             stderr=subprocess.STDOUT)
    if run.returncode != 0:
        print(f"flow: run.sh stopped with exit code {run.returncode}, see {work / 'flow.log'}", file=sys.stderr)
        return 1
    try:
        results = figures(work)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
