import json
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from search import SearchError, hit_pwl, read_figures
import upset as judge
from upset import NODES, combinations, scan_times, windows_from_scan

CHARGE = 0.1e-12
INPUT = 17.6e-3
VCM = 0.75
HALF = 31.25e-9
START = 1e-9
PORTS = ("outp", "outn", "icmp")

root = os.getcwd()
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
workdir = os.environ["SIGNOFF_DIR"]
corner = os.environ["SIGNOFF_CORNER"]
vdd = float(os.environ["SIGNOFF_VDD"])
fast = float(os.environ.get("SIGNOFF_FAST", "1")) > 0.5
fixture = os.path.join(root, "benches", "comparator_fixture.spice")

# fast mode: a whole clock of an opposite decision ahead of the one under test.
# slow mode: cmp_en rises 312.5 ns before the strobe, as the logic drives it, with no decision before
if fast:
    t_track = START + HALF
    t_enable = None
else:
    t_enable = START
    t_track = START + 312.5e-9 - HALF
t_strobe = t_track + HALF
t_take = t_strobe + HALF
runs = 0


def ramp(name, nodes, times, levels):
    """PWL source whose 100 ps edges are centred on times."""
    points = [f"0 {levels[0]}"]
    for when, before, after in zip(times, levels, levels[1:]):
        points.append(f"{when - 50e-12:.6e} {before} {when + 50e-12:.6e} {after}")
    return f"{name} {nodes} pwl({' '.join(points)})"


def deck(sign, hit, reference):
    lines = [
        "upset sweep hit run",
        f".include {header}",
        f".include {netlist}",
        f".include {fixture}",
        f"vdd vdd 0 {vdd}",
        "vref vref_src 0 {vref}",
        "vpd pd_src 0 0",
        "vsmp smp_src 0 0",
    ]
    if fast:
        lines.append(f"ven en_src 0 {vdd}")
        lines.append(ramp("vstb", "stb_src 0", [START, t_track, t_strobe, t_take], [0, vdd, 0, vdd, 0]))
    else:
        lines.append(ramp("ven", "en_src 0", [t_enable], [0, vdd]))
        lines.append(ramp("vstb", "stb_src 0", [t_strobe, t_take], [0, vdd, 0]))

    # the input turns from the opposite sign at the track edge, as a dac trial does
    for name, side in (("vinp", 1), ("vinn", -1)):
        before = VCM - side * sign * INPUT / 2
        after = VCM + side * sign * INPUT / 2
        lines.append(f"{name} {name[1:]}_src 0 pwl(0 {before} {t_track:.6e} {before} {t_track + 1e-9:.6e} {after})")
    lines.append("xfix vdd vdd vdd 0 vref_src pd_src en_src stb_src smp_src inp_src inn_src icmp icmp outp outn"
                 " comparator_fixture")

    if hit is not None:
        node, polarity, t_hit = hit
        points = " ".join(f"{t:.6e} {i:.6e}" for t, i in hit_pwl(t_hit, CHARGE))
        # the core's ports are nets of this deck, its own nodes sit inside the fixture
        net = node if node in PORTS else f"xfix.x1.{node}"
        ends = f"{net} 0" if polarity == "down" else f"vdd {net}"
        lines.append(f"ihit {ends} pwl({points})")

    # the sr latch holds the opposite decision, so a hit that stops the write counts
    high, low = ("qn", "qp") if sign > 0 else ("qp", "qn")
    lines += [
        f".ic v(xfix.x1.{high})={vdd} v(xfix.x1.{low})=0",
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "save xfix.phi1b xfix.phi2 outp outn",
        f"tran 20p {t_take + 20e-12:.6e} 0 1n",
        f"meas tran out_p find v(outp) at={t_take:.6e}",
        f"meas tran out_n find v(outn) at={t_take:.6e}",
    ]
    if reference:
        after = t_strobe - 1e-9
        lines += [
            f"meas tran t_edge when v(xfix.phi1b)={vdd / 2} rise=1 from={after:.6e}",
            f"meas tran t_phi2 when v(xfix.phi2)={vdd / 2} rise=1 from={after:.6e}",
            f"meas tran t_end when v(xfix.phi2)={vdd / 2} fall=1 from={after:.6e}",
        ]
    lines += ['echo "done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(sign, hit, reference=False):
    global runs
    runs += 1
    path = os.path.join(workdir, "hit.sp")
    with open(path, "w") as handle:
        handle.write(deck(sign, hit, reference))
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise SearchError(f"ngspice failed on {hit}: {result.stderr[-500:]}")
    names = ["out_p", "out_n", "done"] + (["t_edge", "t_phi2", "t_end"] if reference else [])
    return read_figures(result.stdout, names)


def upset(values, sign):
    return judge.upset(values["out_p"], values["out_n"], sign, vdd)


def main():
    nodes = os.environ.get("SWEEP_NODES")
    chosen = combinations(nodes.split(",") if nodes else None)
    began = time.time()
    events = {}
    for sign in (1, -1):
        values = simulate(sign, None, reference=True)
        if upset(values, sign):
            raise SearchError(f"wrong decision without a hit at {sign * INPUT * 1e3:+.1f} mV")
        events[sign] = {"track": t_track, "edge": values["t_edge"], "phi2_rise": values["t_phi2"],
                        "phi2_fall": values["t_end"], "take": t_take}
        print(f"reference {sign * INPUT * 1e3:+.1f} mV: phi1 edge {(values['t_edge'] - t_strobe) * 1e12:.0f} ps"
              f" after the strobe, phi2 {(values['t_phi2'] - values['t_edge']) * 1e12:.0f} ps to"
              f" {(values['t_end'] - values['t_edge']) * 1e9:.3f} ns after it")

    results = []
    for node, polarity, sign in chosen:
        edge = events[sign]["edge"]
        times = scan_times(events[sign])
        before = runs

        def hit_upsets(t_hit):
            return upset(simulate(sign, (node, polarity, t_hit)), sign)

        flips = [hit_upsets(t) for t in times]
        windows = windows_from_scan(times, flips, hit_upsets)
        name = f"{node} {polarity} {sign * INPUT * 1e3:+.1f} mV"
        if windows:
            text = ", ".join(f"{(w['early'] - edge) * 1e9:+.3f}{' (bracket)' if w['early_open'] else ''} to"
                             f" {(w['late'] - edge) * 1e9:+.3f}{' (bracket)' if w['late_open'] else ''} ns"
                             for w in windows)
        else:
            text = "no upset"
        print(f"{name}: {text} ({runs - before} runs)")
        sys.stdout.flush()
        results.append({"node": node, "polarity": polarity, "sign": sign, "runs": runs - before,
                        "windows": [{key: (value - edge if key in ("early", "late") else value)
                                     for key, value in w.items()} for w in windows]})

    record = {
        "corner": corner,
        "fast": int(fast),
        "date": time.strftime("%Y-%m-%d"),
        "charge_pc": CHARGE * 1e12,
        "input_mv": INPUT * 1e3,
        "runs": runs,
        "minutes": (time.time() - began) / 60,
        "events": {str(sign): {key: value - e["edge"] for key, value in e.items()} for sign, e in events.items()},
        "scan": {str(sign): [t - events[sign]["edge"] for t in scan_times(events[sign])] for sign in events},
        "diffusions": {node: NODES[node][1] for node in NODES},
        "results": results,
    }
    with open(os.path.join(workdir, "sweep.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    widths = [w["late"] - w["early"] for r in results for w in r["windows"]]
    print(f"runs = {runs}")
    print(f"widest_ns = {max(widths, default=0.0) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except SearchError as error:
        print(f"upset_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
