import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from search import SearchError, window_error, widest, worst
from hit_runs import HitSession
import params
from critical_time import model_window

# about 5, 10 and 20 LSB at the comparator
INPUTS = (5.2e-3, 10.3e-3, 20.6e-3)
CHARGES = (0.01e-12, 0.05e-12, 0.1e-12)

# Each core edge is found to within half the resolution, so a window's width to within the
# resolution. 20 ps on a window of 0.8 ns or more, and 10 ps below, keep that under 2.5% of the
# width, a twelfth of the 30% limit.
FINE = 10e-12
COARSE = 20e-12
COARSE_WIDTH = 0.8e-9

# The hit's points are breakpoints, so a longer largest step only speeds the slow mode's 312 ns of
# bias settling. 4 ns left the window of 0.05 pC at 5.2 mV (ss_cold, both modes) unchanged to 2.5 ps.
MAX_STEP = 4e-9

# Only the hit that drives v(sp) - v(sn) against the decision is run on each node. The other
# polarity pushes the node the way it already goes. A negative input mirrors the core and
# swaps the roles of sp and sn, which are both hit, so one input sign is enough. The model
# runs both hits too, because a node pushed up recovers differently from one pushed down.
HITS = (("sp", "up"), ("sn", "down"))


def guess_for(node, vin, charge, core, model):
    """Predicted window (from the phi1 edge) of a node, or None.

    A neighbour already searched on the core (the previous charge, then the previous input, then
    the other node) is moved by the model's own shift between the two points; failing those, the
    model's window is the guess. Both dictionaries are keyed by (node, input, charge)."""
    other = [name for name, _ in HITS if name != node]
    charges = [known for known in CHARGES if known < charge]
    inputs = [known for known in INPUTS if known < vin]
    neighbours = []
    if charges:
        neighbours.append((node, vin, charges[-1]))
    if inputs:
        neighbours.append((node, inputs[-1], charge))
    neighbours += [(name, vin, charge) for name in other]

    here = model.get((node, vin, charge))
    for neighbour in neighbours:
        window = core.get(neighbour)
        if window is None:
            continue
        there = model.get(neighbour)
        if here is None or there is None:
            return window
        return window[0] + here[0] - there[0], window[1] + here[1] - there[1]
    return here


def resolution_for(guess):
    if guess is not None and guess[1] - guess[0] >= COARSE_WIDTH:
        return COARSE
    return FINE


def main():
    core = HitSession("model window hit run", HITS, max_step=MAX_STEP)
    corner = params.Corner()
    values = params.comparator(corner)
    print("model parameters: " + ", ".join(f"{figure} {value:.4g}" for figure, value in params.figures(values)))
    model_dir = os.path.join(core.workdir, "model")

    errors = []
    found = {}
    model = {}
    for vin in INPUTS:
        clocks = core.reference(vin)
        edge = clocks.edge
        # a guess stays inside the search's own bracket
        low, high = core.bracket(clocks)
        low, high = low + 0.1e-9, high - 0.1e-9
        candidates = [edge - 0.2e-9, edge, edge - 0.1e-9, edge + 0.1e-9, edge - 0.5e-9, clocks.phi2_rise]
        for charge in CHARGES:
            point = f"{charge * 1e12:.2f} pC at {vin * 1e3:+.1f} mV"

            for node, polarity in HITS:
                model[(node, vin, charge)] = model_window(values, node, polarity, 1, charge, vin, model_dir)

            windows = []
            for node, polarity in HITS:
                guess = guess_for(node, vin, charge, found, model)
                if guess is not None:
                    guess = (max(low, edge + guess[0]), min(high, edge + guess[1]))
                    if guess[0] >= guess[1]:
                        guess = None
                start = core.runs
                resolution = resolution_for(guess)
                window = core.window(vin, node, polarity, charge, clocks, candidates, guess, resolution)
                found[(node, vin, charge)] = None if window is None else (window[0] - edge, window[1] - edge)
                windows.append(((node, polarity), found[(node, vin, charge)]))
                print(f"core {node} {polarity} {point}: {span(found[(node, vin, charge)])} from the phi1 edge"
                      f" ({core.runs - start} runs, {resolution * 1e12:.0f} ps)")
                sys.stdout.flush()

            (node, polarity), width = widest(windows)
            error = window_error(dict(windows)[(node, polarity)] if width > 0 else None, model[(node, vin, charge)])
            for other, other_polarity in HITS:
                print(f"model {other} {other_polarity} {point}: {span(model[(other, vin, charge)])} from the phi1 edge")
            print(f"model {point} against core {node} {polarity}: error {error:.1f}%")
            errors.append((point, error))
            sys.stdout.flush()

    core.close()
    point, error = worst(errors)
    print(f"worst: {point}")
    print(f"runs = {core.runs}")
    print(f"error_pct = {error:.2f}")


def span(window):
    if window is None:
        return "no upset"
    return f"{window[0] * 1e9:+.3f} to {window[1] * 1e9:+.3f} ns"


if __name__ == "__main__":
    try:
        main()
    except SearchError as error:
        print(f"model_window failed: {error}", file=sys.stderr)
        sys.exit(1)
