#!/usr/bin/env python3
"""Figures of the whole-converter benches, read from the tables that their decks write."""

import math
import os
import sys

FULL_SCALE = 1.8
BITS = 10
CODES = 2 ** BITS
LSB = FULL_SCALE / CODES


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Reads an ngspice wrdata table; each named column becomes a list, with 'time' first."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table {path}")
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields:
                continue
            # wrdata repeats the time before every vector
            if len(fields) != 2 * len(columns):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(columns)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan or inf")
            rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return {name: [row[index] for row in rows] for index, name in enumerate(["time"] + list(columns))}


def crossings(times, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} outside the table")
    for index in range(1, len(times)):
        if times[index] >= when:
            fraction = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def ideal_code(differential):
    """Offset binary: code k is centred on (k - 511) LSB, saturating at both ends."""
    return min(CODES - 1, max(0, round(differential / LSB) + CODES // 2 - 1))


def read_codes(table, vdd, settle=30e-9):
    """(time, code) at each rising edge of valid, reading data a little after the edge."""
    times = table["time"]
    edges = crossings(times, table["valid"], vdd / 2, rising=True)
    codes = []
    for edge in edges:
        when = edge + settle
        code = 0
        for bit in range(BITS):
            level = value_at(times, table[f"data{bit}"], when)
            if vdd * 0.1 < level < vdd * 0.9:
                raise MeasureError(f"data{bit} at {level:.3f} V, neither 0 nor 1, at {when:g} s")
            code |= (level > vdd / 2) << bit
        codes.append((edge, code))
    return codes


def sampled_inputs(table, vdd):
    """Differential input at each sampling instant (the fall of the logic's sample signal)."""
    times = table["time"]
    instants = crossings(times, table["sample"], vdd / 2, rising=False)
    return [(when, value_at(times, table["inp"], when) - value_at(times, table["inn"], when)) for when in instants]


def conversions(table, vdd):
    """Pairs each result with the input sampled for it, as (valid time, code, ideal code)."""
    results = read_codes(table, vdd)
    samples = sampled_inputs(table, vdd)
    paired = []
    for edge, code in results:
        earlier = [differential for when, differential in samples if when < edge]
        if not earlier:
            raise MeasureError(f"result at {edge:g} s with no sampling before it")
        paired.append((edge, code, ideal_code(earlier[-1])))
    return paired


def max_code_error(paired, expected_count):
    if len(paired) != expected_count:
        raise MeasureError(f"{len(paired)} conversions, expected {expected_count}")
    return max(abs(code - ideal) for _, code, ideal in paired)


def first_correct_code(paired, release, tolerance=2):
    """Time from release to the first result within tolerance of its ideal code."""
    for edge, code, ideal in paired:
        if edge > release and abs(code - ideal) <= tolerance:
            return edge - release
    raise MeasureError("no correct code after the release")


def average(times, values, start, stop):
    """Trapezoidal mean of values over [start, stop]."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the table")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def supply_current(table, vdd, conversions_count):
    """Mean of vdd plus vref current over whole conversions, from one sampling start to a later one."""
    starts = crossings(table["time"], table["sample"], vdd / 2, rising=True)
    if len(starts) < conversions_count + 1:
        raise MeasureError(f"{len(starts)} conversion starts, need {conversions_count + 1}")
    start, stop = starts[-conversions_count - 1], starts[-1]
    total = [a + b for a, b in zip(table["ivdd"], table["ivref"])]
    return average(table["time"], total, start, stop)


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: measure.py FIGURE [ARGS]")
    figure = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if math.isnan(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    if figure == "codes":
        fast = os.environ.get("SIGNOFF_FAST")
        if fast not in ("0", "1", "0.0", "1.0"):
            raise MeasureError(f"SIGNOFF_FAST is {fast!r}, not 0 or 1")
        expected = int(argv[2] if float(fast) > 0.5 else argv[3])
        table = read_table(os.path.join(folder, "codes.txt"), ["valid", "sample", "inp", "inn"] + [f"data{bit}" for bit in range(BITS)])
        paired = conversions(table, vdd)
        for edge, code, ideal in paired:
            print(f"code at {edge * 1e6:.3f} us: {code} (ideal {ideal})")
        print_figure("max_error_lsb", max_code_error(paired, expected))
    elif figure == "wakeup":
        release = float(argv[2])
        table = read_table(os.path.join(folder, "codes.txt"), ["valid", "sample", "inp", "inn"] + [f"data{bit}" for bit in range(BITS)])
        paired = conversions(table, vdd)
        for edge, code, ideal in paired:
            print(f"code at {edge * 1e6:.3f} us: {code} (ideal {ideal})")
        print_figure("first_code_us", first_correct_code(paired, release) * 1e6)
    elif figure == "supply":
        count = int(argv[2])
        table = read_table(os.path.join(folder, "supply.txt"), ["sample", "ivdd", "ivref"])
        print_figure("current_ua", supply_current(table, vdd, count) * 1e6)
    elif figure == "powerdown":
        start, stop = float(argv[2]), float(argv[3])
        table = read_table(os.path.join(folder, "supply.txt"), ["ivdd", "ivref"])
        total = [a + b for a, b in zip(table["ivdd"], table["ivref"])]
        print_figure("current_ua", average(table["time"], total, start, stop) * 1e6)
    else:
        raise MeasureError(f"unknown figure {figure}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, ValueError, IndexError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
