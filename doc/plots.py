import argparse
import glob
import json
import math
import os
import re
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from linearity import ramp_linearity, read_codes
from spectrum import analyse, window

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIZE = (6.0, 3.4)
DPI = 90


class PlotError(Exception):
    pass


def pyplot():
    # imported here, so that the log readers load without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def finish(figure, path, run):
    plt = pyplot()
    figure.text(0.01, 0.01, run, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def spectrum(codes_path, cycles, path, run):
    plt = pyplot()
    codes = read_codes(codes_path)
    result = analyse(codes, cycles)
    values = numpy.asarray(codes, dtype=float)
    taps = window(values.size)
    power = numpy.abs(numpy.fft.rfft((values - values.mean()) * taps)) ** 2
    tone = power[cycles - 3:cycles + 4].sum()
    relative = 10 * numpy.log10(numpy.maximum(power / tone, 1e-20))
    frequency = numpy.arange(power.size) / values.size

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, relative, linewidth=0.6)
    axes.set_xlim(0, 0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dB relative to the tone")
    axes.set_title(f"model spectrum, {values.size} codes: SNDR {result['sndr_db']:.1f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB, ENOB {result['enob']:.2f}", fontsize=9)
    axes.grid(alpha=0.3)
    finish(figure, path, run)


def linearity(codes_path, path, run):
    plt = pyplot()
    dnl, inl = ramp_linearity(read_codes(codes_path))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    upper.plot(numpy.arange(1, dnl.size + 1), dnl, linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"model, capacitor mismatch and noise on: |DNL| {abs(dnl).max():.2f} LSB, "
                    f"|INL| {abs(inl).max():.2f} LSB", fontsize=9)
    lower.plot(numpy.arange(1, inl.size + 1), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    finish(figure, path, run)


def read_decision_log(log):
    """Input in mV and decision time in ns, in pairs, from a decision_curve run's log."""
    text = open(log).read()
    if "wrong decision" in text:
        raise PlotError(f"{log}: a wrong decision")
    try:
        times = {int(k): float(v) for k, v in re.findall(r"^decision_ns_(\d+) = (\S+)$", text, re.M)}
        inputs = {int(k): float(v) for k, v in re.findall(r"^input_mv_(\d+) = (\S+)$", text, re.M)}
    except ValueError as error:
        raise PlotError(f"{log}: {error}") from None
    if not times or times.keys() != inputs.keys():
        raise PlotError(f"{log}: no decision times, or inputs without times")
    return [(inputs[k], times[k]) for k in sorted(times)]


def decision(folder, path, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        logs = glob.glob(os.path.join(folder, corner, "spec", "decision_curve", f"{corner}*", "*.log"))
        logs = [log for log in logs if "decision_ns_" in open(log).read()]
        if len(logs) != 1:
            raise PlotError(f"{folder}: expected one decision_curve log at {corner}, found {len(logs)}")
        points = read_decision_log(logs[0])
        axes.semilogx([p[0] for p in points], [p[1] for p in points], "o-", markersize=3, label=corner)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.set_title("extracted comparator core, after a full-scale opposite decision", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    finish(figure, path, run)


def window_rows(record, model):
    """(label, windows, is_model) for the storage nodes of one sweep run, transistors then model."""
    import upset_table
    rows = []
    for result in record["results"]:
        if result["node"] not in upset_table.STORAGE or not result["windows"]:
            continue
        label = f"{result['node']} {result['polarity']} {result['sign'] * record['input_mv']:+.1f} mV"
        rows.append((label, [(w["early"], w["late"]) for w in result["windows"]], False))
        key = (record["corner"], record["fast"], result["node"], result["polarity"], result["sign"])
        found = model.get(key) if model else None
        if found and found != "failed":
            rows.append((label + ", model", [found], True))
    return rows


def upset_window(root, path, run):
    plt = pyplot()
    import upset_table
    panels = []
    for corner, fast in (("tt", 1), ("ss_cold", 1)):
        folder = upset_table.run_folder(root, corner, fast)
        record = upset_table.check_sweep(upset_table.load_json(folder, "upset_sweep", "sweep.json"), corner, fast)
        failures = []
        model = upset_table.model_windows([record], root, failures)
        if failures:
            raise PlotError(f"model windows at {corner}: {failures}")
        panels.append((f"{corner}, fast mode", window_rows(record, model)))

    figure, axes_pair = plt.subplots(1, 2, figsize=(7.5, 3.6), sharex=True)
    for axes, (title, rows) in zip(axes_pair, panels):
        if not rows:
            raise PlotError(f"{title}: no storage-node window")
        for index, (label, windows, is_model) in enumerate(rows):
            bars = [(early * 1e9, (late - early) * 1e9) for early, late in windows]
            axes.broken_barh(bars, (index - 0.35, 0.7), color="tab:orange" if is_model else "tab:blue")
        axes.set_yticks(range(len(rows)))
        axes.set_yticklabels([row[0] for row in rows], fontsize=6)
        axes.invert_yaxis()
        axes.set_xlim(-1.5, 1.0)
        axes.axvline(0.0, color="0.5", linewidth=0.6)
        axes.set_xlabel("hit time from the phi1 edge (ns)")
        axes.set_title(f"{title}: flips for 0.1 pC", fontsize=8)
        axes.grid(alpha=0.3, axis="x")
    finish(figure, path, run)


def main():
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    parser.add_argument("--run", required=True, help="the run whose data a plot shows, printed under it")
    sub = parser.add_subparsers(dest="plot", required=True)
    one = sub.add_parser("spectrum")
    one.add_argument("codes")
    one.add_argument("cycles", type=int)
    one.add_argument("png")
    one = sub.add_parser("linearity")
    one.add_argument("codes")
    one.add_argument("png")
    one = sub.add_parser("decision")
    one.add_argument("folder")
    one.add_argument("png")
    one = sub.add_parser("window")
    one.add_argument("folder")
    one.add_argument("png")
    args = parser.parse_args()

    if args.plot == "spectrum":
        spectrum(args.codes, args.cycles, args.png, args.run)
    elif args.plot == "linearity":
        linearity(args.codes, args.png, args.run)
    elif args.plot == "decision":
        decision(args.folder, args.png, args.run)
    elif args.plot == "window":
        upset_window(args.folder, args.png, args.run)


if __name__ == "__main__":
    main()
