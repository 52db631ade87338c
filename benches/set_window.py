import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from search import SearchError, find_window, hit_pwl, read_figures, widest
import params
from critical_time import model_window

CHARGE = 0.1e-12
INPUT = 17.6e-3
VCM = 0.75
LEAD = 3.5e-9
NODES = ("sp", "sn", "lp", "ln")

root = os.getcwd()
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
workdir = os.environ["SIGNOFF_DIR"]
vdd = float(os.environ["SIGNOFF_VDD"])
fast = float(os.environ.get("SIGNOFF_FAST", "1")) > 0.5
fixture = os.path.join(root, "benches", "comparator_fixture.spice")

# slow mode raises cmp_en 312.5 ns before the strobe, as the logic does
t_strobe = LEAD if fast else 312.5e-9 + LEAD
t_enable = 0.0 if fast else LEAD
runs = 0


def deck(sign, hit, t_stop):
    lines = [
        "set window hit run",
        f".include {header}",
        f".include {netlist}",
        f".include {fixture}",
        f"vdd vdd 0 {vdd}",
        "vref vref_src 0 {vref}",
        "vpd pd_src 0 0",
        f"ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 100e-12} {vdd})" if not fast else f"ven en_src 0 {vdd}",
        f"vstb stb_src 0 pwl(0 0 {t_strobe} 0 {t_strobe + 100e-12} {vdd})",
        "vsmp smp_src 0 0",
        f"vinp inp_src 0 {VCM + sign * INPUT / 2}",
        f"vinn inn_src 0 {VCM - sign * INPUT / 2}",
        "xfix vdd vdd vdd 0 vref_src pd_src en_src stb_src smp_src inp_src inn_src icmp icmp outp outn"
        " comparator_fixture",
    ]
    if hit is not None:
        node, polarity, t_hit = hit
        points = " ".join(f"{t:.6e} {i:.6e}" for t, i in hit_pwl(t_hit, CHARGE))
        # nmos drains pull the node down, pmos drains pull it up
        ends = f"xfix.x1.{node} 0" if polarity == "down" else f"vdd xfix.x1.{node}"
        lines.append(f"ihit {ends} pwl({points})")

    # the sr latch starts on the opposite decision, so a hit that stops the write counts
    high, low = ("qn", "qp") if sign > 0 else ("qp", "qn")
    lines += [
        f".ic v(xfix.x1.{high})={vdd} v(xfix.x1.{low})=0",
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "save xfix.phi1b xfix.phi2 xfix.x1.qp xfix.x1.qn",
        f"tran 20p {t_stop:.6e} 0 1n",
        f"meas tran t_edge when v(xfix.phi1b)={vdd / 2} rise=1",
        f"meas tran t_phi2 when v(xfix.phi2)={vdd / 2} rise=1",
        f"meas tran t_end when v(xfix.phi2)={vdd / 2} fall=1",
        f"meas tran q_p find v(xfix.x1.qp) at={t_stop - 10e-12:.6e}",
        f"meas tran q_n find v(xfix.x1.qn) at={t_stop - 10e-12:.6e}",
        'echo "done = 1"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(sign, hit, t_stop):
    global runs
    runs += 1
    path = os.path.join(workdir, "hit.sp")
    with open(path, "w") as handle:
        handle.write(deck(sign, hit, t_stop))
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise SearchError(f"ngspice failed on {hit}: {result.stderr[-500:]}")
    return read_figures(result.stdout, ["t_edge", "t_phi2", "t_end", "q_p", "q_n", "done"])


def decision(values, strict=True):
    difference = values["q_p"] - values["q_n"]
    if abs(difference) < 0.5 * vdd:
        # a hit right at a window edge can leave the sr latch undecided; that is not
        # the right decision, so it counts as an upset
        if strict:
            raise SearchError(f"sr latch not resolved: qp {values['q_p']:.3f} qn {values['q_n']:.3f}")
        return 0
    return 1 if difference > 0 else -1


def main():
    windows = []
    hits = {}
    for sign in (1, -1):
        reference = simulate(sign, None, t_strobe + 12e-9)
        if decision(reference) != sign:
            raise SearchError(f"wrong decision without a hit at {sign * INPUT * 1e3:+.1f} mV")
        edge = reference["t_edge"]
        phi2_rise = reference["t_phi2"]
        phi2_fall = reference["t_end"]
        low = edge - 3e-9
        high = phi2_fall + 1e-9
        t_stop = high + 1.5e-9

        # a node whose hits never flip the decision over the scan has no window,
        # but some node must, or the scan is not reaching the circuit
        formed = False
        for node in NODES:
            if node in ("sp", "sn"):
                candidates = [edge - 0.2e-9, edge, edge - 0.5e-9, phi2_rise]
            else:
                # the second latch is exposed for the whole phi2 pulse, so look across all of it
                candidates = [phi2_rise + x * (phi2_fall - phi2_rise) for x in (0.05, 0.2, 0.4, 0.6, 0.8, 0.95)]
                candidates += [phi2_rise - 0.15e-9]
            found = False
            for polarity in ("down", "up"):
                def flips(t_hit):
                    return decision(simulate(sign, (node, polarity, t_hit), t_stop), strict=False) != sign
                window = find_window(flips, candidates, low, high)
                name = f"{node} {polarity} {sign * INPUT * 1e3:+.1f} mV"
                windows.append((name, window))
                hits[name] = (node, polarity, sign)
                if window is None:
                    print(f"{name}: no upset")
                else:
                    found = True
                    print(f"{name}: {(window[0] - edge) * 1e9:+.3f} to {(window[1] - edge) * 1e9:+.3f} ns"
                          f" from the phi1 edge ({runs} runs)")
                sys.stdout.flush()
            if found:
                formed = True
        if not formed:
            raise SearchError(f"no hit at {sign * INPUT * 1e3:+.1f} mV formed a bracket")

    name, width = widest(windows)
    print(f"widest: {name}")
    print(f"runs = {runs}")
    print(f"tcrit_ns = {width * 1e9:.4f}")
    sys.stdout.flush()

    # the model with its parameters from block runs at this corner and mode, on the same hits
    corner = params.Corner()
    values = params.comparator(corner)
    print("model parameters: " + ", ".join(f"{figure} {value:.4g}" for figure, value in params.figures(values)))
    model = {}
    for label in sorted(hits):
        node, polarity, sign = hits[label]
        if node not in ("sp", "sn"):
            continue
        window = model_window(values, node, polarity, sign, CHARGE, INPUT, os.path.join(workdir, "model"))
        model[label] = window
        if window is None:
            print(f"model {label}: no upset")
        else:
            print(f"model {label}: {window[0] * 1e9:+.3f} to {window[1] * 1e9:+.3f} ns from the phi1 edge")
    if name not in model or model[name] is None:
        raise SearchError(f"the model has no window for the widest node, {name}")
    model_width = model[name][1] - model[name][0]
    print(f"model_tcrit_ns = {model_width * 1e9:.4f}")
    print(f"model_error_pct = {abs(model_width - width) / width * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except SearchError as error:
        print(f"set_window failed: {error}", file=sys.stderr)
        sys.exit(1)
