import math
import re


class SearchError(Exception):
    pass


def hit_pwl(t_hit, charge=0.1e-12, rise=10e-12, fall=200e-12, points=40):
    """Double-exponential hit current as PWL pairs, scaled so that its area is exactly charge."""
    if not (charge > 0 and 0 < rise < fall):
        raise SearchError("hit needs charge > 0 and 0 < rise < fall")
    offsets = [0.0]
    step = rise / 4
    while offsets[-1] < 12 * fall:
        offsets.append(offsets[-1] + step)
        step = min(step * 1.25, fall / 4)
    peak = charge / (fall - rise)
    current = [peak * (math.exp(-x / fall) - math.exp(-x / rise)) for x in offsets]
    area = sum((offsets[i + 1] - offsets[i]) * (current[i] + current[i + 1]) / 2
               for i in range(len(offsets) - 1))
    scale = charge / area
    pairs = [(0.0, 0.0)] if t_hit > 0 else []
    pairs += [(t_hit + x, c * scale) for x, c in zip(offsets, current)]
    pairs.append((t_hit + offsets[-1] + fall, 0.0))
    return pairs


def bisect_edge(flips, inside, outside, resolution=5e-12):
    """Edge between a hit time that flips and one that does not, to within resolution."""
    while abs(outside - inside) > resolution:
        middle = (inside + outside) / 2
        if flips(middle):
            inside = middle
        else:
            outside = middle
    return (inside + outside) / 2


def find_window(flips, candidates, low, high, step=0.4e-9, resolution=5e-12):
    """Window of hit times that flip the decision, or None if no candidate flips.

    candidates are tried in order for a hit time inside the window. Each edge is then
    bracketed by stepping outward, and bisected. The window must close inside [low, high]."""
    inside = None
    for time in candidates:
        if not low < time < high:
            raise SearchError(f"candidate {time:.4g} outside the bracket")
        if flips(time):
            inside = time
            break
    if inside is None:
        return None

    edges = []
    for direction, limit in ((-1, low), (1, high)):
        last_in = inside
        while True:
            probe = last_in + direction * step
            if (probe - limit) * direction >= 0:
                probe = limit
            if not flips(probe):
                break
            if probe == limit:
                raise SearchError(f"window reaches its bracket at {limit:.4g}")
            last_in = probe
        edges.append(bisect_edge(flips, last_in, probe, resolution))
    return edges[0], edges[1]


def widest(windows):
    """Name and width of the widest window; entries are (name, (early, late)) or (name, None)."""
    best = None
    for name, window in windows:
        width = 0.0 if window is None else window[1] - window[0]
        if width < 0:
            raise SearchError(f"window {name} ends before it starts")
        if best is None or width > best[1]:
            best = (name, width)
    if best is None:
        raise SearchError("no windows")
    return best


def read_figures(text, names):
    """Values printed as 'name = number'; a missing or garbled figure fails."""
    values = {}
    for name in names:
        found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SearchError(f"{name}: expected one value, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise SearchError(f"{name}: not a number: {found[0]}")
        if not math.isfinite(value):
            raise SearchError(f"{name}: not finite")
        values[name] = value
    return values
