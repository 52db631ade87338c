import math

from search import SearchError, bisect_edge

# polarities that each core node's diffusions collect: n+ in the substrate pulls a node down,
# p+ in an n-well pulls it up; the devices are those of the comparator core netlist, except
# the p+ drains of the bias mirror, which sit on icmp
NODES = {
    "sp": (("down", "up"), "n+ XM1, p+ XMd1 XMx1"),
    "sn": (("down", "up"), "n+ XM2, p+ XMd2 XMx2"),
    "lp": (("down", "up"), "n+ XMnp XMrp, p+ XMcp"),
    "ln": (("down", "up"), "n+ XMnn XMrn, p+ XMcn"),
    "ap": (("down", "up"), "n+ XMrap, p+ XMip XMcp"),
    "an": (("down", "up"), "n+ XMran, p+ XMin XMcn"),
    "vsw": (("up",), "p+ XMs XMd1 XMd2"),
    "t2": (("up",), "p+ XMt2a XMip XMin"),
    "tail": (("down",), "n+ XMt XM1 XM2"),
    "icmp": (("down", "up"), "n+ XMb, p+ bias XM5a-e"),
    "wp": (("down",), "n+ XMwp XMwpe"),
    "wn": (("down",), "n+ XMwn XMwne"),
    "qp": (("down", "up"), "n+ XMwn XMhn1, p+ XMhp1"),
    "qn": (("down", "up"), "n+ XMwp XMhn2, p+ XMhp2"),
    "outp": (("down", "up"), "n+ XMon, p+ XMop"),
    "outn": (("down", "up"), "n+ XMnn2, p+ XMnp2"),
}


def upset(out_p, out_n, sign, vdd):
    """True unless both outputs sit on the side of sign with a quarter of vdd to spare."""
    if sign not in (1, -1):
        raise SearchError(f"input sign {sign} is neither 1 nor -1")
    high, low = (out_p, out_n) if sign > 0 else (out_n, out_p)
    return not (high > 0.75 * vdd and low < 0.25 * vdd)


def combinations(nodes=None):
    """(node, polarity, sign) in sweep order."""
    names = list(NODES) if nodes is None else list(nodes)
    for name in names:
        if name not in NODES:
            raise SearchError(f"unknown node {name}")
    return [(name, polarity, sign) for name in names for polarity in NODES[name][0] for sign in (1, -1)]


def scan_times(events, step=0.4e-9):
    """Hit times for one decision: dense where the circuit moves, sparse where it holds.

    events holds the absolute times track (the clock edge that starts tracking), edge (phi1 falls),
    phi2_rise, phi2_fall and take (the clock edge where the logic takes the output)."""
    track, edge, rise, fall, take = (events[k] for k in ("track", "edge", "phi2_rise", "phi2_fall", "take"))
    if not (track < edge - 5e-9 and edge < rise < fall < take - 12e-9):
        raise SearchError(f"events out of order: {events}")

    # track start and the static track stretch
    times = [track + x for x in (0.1e-9, 5e-9, 15e-9)] + [edge - 4e-9]

    # regeneration and the phi2 pulse
    count = int(math.ceil((fall + step - (edge - 1.4e-9)) / step))
    times += [edge - 1.4e-9 + i * step for i in range(count + 1)]

    # hold, then the logic's edge; a hit 10 ps before the edge has delivered almost nothing
    times += [fall + 3e-9, take - 10e-9]
    times += [take - x for x in (1e-9, 0.4e-9, 0.15e-9, 0.01e-9)]
    return sorted(times)


def windows_from_scan(times, flips, upset, resolution=5e-12):
    """Windows of hit times that upset the decision, each edge bisected between scan points.

    flips lists the scan's outcome at each of times. A window that includes the first or last scan
    time reaches its bracket, and that edge is returned as the bracket with its flag set."""
    if len(times) != len(flips) or len(times) < 2:
        raise SearchError("scan times and outcomes do not match")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise SearchError("scan times must increase")
    windows = []
    index = 0
    while index < len(times):
        if not flips[index]:
            index += 1
            continue
        first = index
        while index + 1 < len(times) and flips[index + 1]:
            index += 1
        last = index
        if first == 0:
            early, early_open = times[0], True
        else:
            early, early_open = bisect_edge(upset, times[first], times[first - 1], resolution), False
        if last == len(times) - 1:
            late, late_open = times[-1], True
        else:
            late, late_open = bisect_edge(upset, times[last], times[last + 1], resolution), False
        windows.append({"early": early, "late": late, "early_open": early_open, "late_open": late_open})
        index += 1
    return windows
