import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from search import SearchError, widest, window_error
from hit_runs import HitRuns
import params
from critical_time import model_window

CHARGE = 0.1e-12
INPUT = 17.6e-3
NODES = ("sp", "sn", "lp", "ln")


def main():
    core = HitRuns("set window hit run")
    windows = []
    hits = {}
    for sign in (1, -1):
        clocks = core.reference(sign * INPUT)
        edge = clocks.edge
        phi2_rise = clocks.phi2_rise
        phi2_fall = clocks.phi2_fall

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
                window = core.window(sign * INPUT, node, polarity, CHARGE, clocks, candidates)
                name = f"{node} {polarity} {sign * INPUT * 1e3:+.1f} mV"
                windows.append((name, window))
                hits[name] = (node, polarity, sign)
                if window is None:
                    print(f"{name}: no upset")
                else:
                    found = True
                    print(f"{name}: {(window[0] - edge) * 1e9:+.3f} to {(window[1] - edge) * 1e9:+.3f} ns"
                          f" from the phi1 edge ({core.runs} runs)")
                sys.stdout.flush()
            if found:
                formed = True
        if not formed:
            raise SearchError(f"no hit at {sign * INPUT * 1e3:+.1f} mV formed a bracket")

    name, width = widest(windows)
    print(f"widest: {name}")
    print(f"runs = {core.runs}")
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
        window = model_window(values, node, polarity, sign, CHARGE, INPUT, os.path.join(core.workdir, "model"))
        model[label] = window
        if window is None:
            print(f"model {label}: no upset")
        else:
            print(f"model {label}: {window[0] * 1e9:+.3f} to {window[1] * 1e9:+.3f} ns from the phi1 edge")
    if name not in model or model[name] is None:
        raise SearchError(f"the model has no window for the widest node, {name}")
    model_width = model[name][1] - model[name][0]
    print(f"model_tcrit_ns = {model_width * 1e9:.4f}")
    print(f"model_error_pct = {window_error(dict(windows)[name], model[name]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except SearchError as error:
        print(f"set_window failed: {error}", file=sys.stderr)
        sys.exit(1)
