import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from search import SearchError, find_window

COMPARATOR = ("cmp_gm", "cmp_cp", "cmp_tau_plus", "cmp_tau_minus", "cmp_tail", "cmp_handoff", "cmp_sat",
              "cmp_latch_delay", "cmp_tau_release", "cmp_edge_delay")
# without these the model leaves the nodes' own limits out of reach, as for parameter files made before them
NODE_LIMITS = ("cmp_up_headroom", "cmp_up_current", "cmp_up_conductance", "cmp_down_peak")
# without these the latch phase runs on cmp_gm and cmp_cp
LATCH_STATE = ("cmp_latch_gm", "cmp_latch_cp")
SOURCES = [os.path.join(ROOT, "model", name) for name in ("sar_comparator_model.sv", "critical_time_tb.sv")]
STROBE = 100e-9
GRID = 10e-12
DECISION = re.compile(r"^decision time (\S+) edge (\S+) input (\S+) node (\S+) hit (\S+) charge (\S+) cmp (\S+)$",
                      re.MULTILINE)


class Comparator:
    """The SV comparator model, compiled once into workdir, deciding one strobe with at most one hit."""

    def __init__(self, params, workdir):
        missing = [name for name in COMPARATOR if name not in params]
        if missing:
            raise SearchError(f"comparator parameters missing: {', '.join(missing)}")
        os.makedirs(workdir, exist_ok=True)
        self.workdir = workdir
        self.params = os.path.join(workdir, "comparator.params")
        with open(self.params, "w") as handle:
            # noise and offset stay out of a window search
            for name in COMPARATOR + tuple(name for name in NODE_LIMITS + LATCH_STATE if name in params):
                handle.write(f"{name} {float(params[name]):.9e}\n")
            handle.write("cmp_noise 0\ncmp_offset 0\n")
        self.binary = os.path.join(workdir, "comparator.vvp")
        result = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", "critical_time_tb",
                                 "-o", self.binary] + SOURCES, capture_output=True, text=True)
        if result.returncode != 0:
            raise SearchError(f"model does not compile: {result.stderr[-500:]}")
        self.runs = 0

    def decide(self, vin, hit=None):
        """(phi1 edge in s, cmp) for one strobe; hit is (node, polarity, time from the edge, charge)."""
        args = ["vvp", "-n", self.binary, f"+model_params={self.params}", f"+input={vin!r}", "+trace_decisions"]
        if hit is not None:
            node, polarity, at, charge = hit
            edge = STROBE + float(read_value(self.params, "cmp_edge_delay"))
            args += [f"+hit_node={node}", f"+hit_polarity={polarity}", f"+hit_time={edge + at!r}",
                     f"+hit_charge={charge!r}"]
        self.runs += 1
        result = subprocess.run(args, capture_output=True, text=True)
        edge, cmp, taken = parse_decision(result.stdout + result.stderr, result.returncode)
        if hit is not None:
            # a hit after the hand-off belongs to no decision here, and the model leaves it.
            # a hit within rounding of the hand-off may go either way
            handoff = float(read_value(self.params, "cmp_handoff"))
            expected = hit[2] < handoff
            unsure = abs(hit[2] - handoff) < 1e-15
            if (not unsure and (taken is None) == expected) or (taken is not None and abs(taken - hit[2]) > 1e-13):
                raise SearchError(f"model took the hit at {taken} s from the edge, not {hit[2]:.4g} s")
        return edge, cmp


def read_value(path, name):
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0] == name:
                return fields[1]
    raise SearchError(f"{name} not in {path}")


def parse_decision(text, returncode):
    """The model's one decision line: phi1 edge, cmp, and the hit time from the edge if it took one."""
    if returncode != 0 or "FATAL" in text:
        raise SearchError(f"model run failed: {text[-500:]}")
    found = DECISION.findall(text)
    if len(found) != 1:
        raise SearchError(f"expected one decision from the model, found {len(found)}")
    try:
        edge, hit_at, charge = float(found[0][1]), float(found[0][4]), float(found[0][5])
    except ValueError:
        raise SearchError(f"garbled decision line: {found[0]}")
    cmp = found[0][6]
    if cmp not in ("0", "1"):
        raise SearchError(f"comparator output {cmp} is not a decision")
    return edge, int(cmp), (hit_at if charge != 0.0 else None)


def model_window(params, node, polarity, sign, charge, vin, workdir):
    """Hit times, from the phi1 edge, in which the hit flips the decision on input sign * |vin|.

    Edges to 5 ps, or None if no hit time flips it."""
    comparator = Comparator(params, workdir)
    level = sign * abs(vin)
    _, reference = comparator.decide(level)
    if reference != (1 if level > 0 else 0):
        raise SearchError(f"model decides {reference} without a hit at {level * 1e3:+.1f} mV")

    def flips(at):
        return comparator.decide(level, (node, polarity, at, charge))[1] != reference

    handoff = float(params["cmp_handoff"])
    low, high = -3e-9, handoff + 1e-9
    candidates = [-0.2e-9, 0.0, -0.5e-9, handoff / 2, -1.0e-9]
    # a narrow window at a large input can fall between the candidates, so a grid finer than the
    # narrowest window the bench compares against follows them
    count = int((handoff + 1e-9) / GRID)
    candidates += [-1e-9 + k * GRID for k in range(count + 1)]
    return find_window(flips, candidates, low, high)
