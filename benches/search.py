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
    current = [hit_current(x, charge, rise, fall) for x in offsets]
    area = sum((offsets[i + 1] - offsets[i]) * (current[i] + current[i + 1]) / 2
               for i in range(len(offsets) - 1))
    scale = charge / area
    pairs = [(0.0, 0.0)] if t_hit > 0 else []
    pairs += [(t_hit + x, c * scale) for x, c in zip(offsets, current)]
    pairs.append((t_hit + offsets[-1] + fall, 0.0))
    return pairs


def hit_current(age, charge=0.1e-12, rise=10e-12, fall=200e-12):
    """Double-exponential hit current at age after the hit starts, zero before."""
    if age <= 0:
        return 0.0
    return charge / (fall - rise) * (math.exp(-age / fall) - math.exp(-age / rise))


def bisect_edge(flips, inside, outside, resolution=5e-12):
    """Edge between a hit time that flips and one that does not, to within resolution."""
    # the margin keeps a bracket of exactly twice or four times the resolution from one more run
    while abs(outside - inside) > resolution * (1 + 1e-6):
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
        last_in, probe = walk(flips, inside, direction, limit, step, growth=1)
        edges.append(bisect_edge(flips, last_in, probe, resolution))
    return edges[0], edges[1]


def guided_window(flips, guess, candidates, low, high, step=40e-12, resolution=10e-12):
    """As find_window, but each edge is first probed at its guess (early, late) and walked from
    there in doubling steps until the decision changes. Without a flip between the guessed edges
    the search falls back to find_window over candidates."""
    early, late = guess
    if not low < early < late < high:
        raise SearchError(f"guessed window {early:.4g} to {late:.4g} outside the bracket or reversed")

    # early edge, which also gives a hit time inside
    if flips(early):
        inside, outside = walk(flips, early, -1, low, step)
    else:
        inside = None
        outside = early
        size = step
        while inside is None:
            probe = outside + size
            if probe >= late:
                return find_window(flips, candidates, low, high, resolution=resolution)
            if flips(probe):
                inside = probe
            else:
                outside = probe
                size *= 2
    first = bisect_edge(flips, inside, outside, resolution)

    # late edge
    if flips(late):
        last_in, outside = walk(flips, late, 1, high, step)
    else:
        last_in = inside
        outside = late
        size = step
        while outside - size > inside:
            probe = outside - size
            if flips(probe):
                last_in = probe
                break
            outside = probe
            size *= 2
    return first, bisect_edge(flips, last_in, outside, resolution)


def walk(flips, inside, direction, limit, step, growth=2):
    """From a flipping hit time, step outward, each step growth times the last, to the first that does not flip."""
    size = step
    while True:
        probe = inside + direction * size
        if (probe - limit) * direction >= 0:
            probe = limit
        if not flips(probe):
            return inside, probe
        if probe == limit:
            raise SearchError(f"window reaches its bracket at {limit:.4g}")
        inside = probe
        size *= growth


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


def window_error(reference, other):
    """|width(other) - width(reference)| / width(reference) in percent; a window against none is 100%."""
    widths = []
    for window in (reference, other):
        if window is None:
            widths.append(0.0)
            continue
        try:
            early, late = (float(edge) for edge in window)
        except (TypeError, ValueError):
            raise SearchError(f"window {window!r} is not two hit times")
        if not (math.isfinite(early) and math.isfinite(late)) or late < early:
            raise SearchError(f"window {window} is not finite or ends before it starts")
        widths.append(late - early)
    if widths[0] == 0:
        return 0.0 if widths[1] == 0 else 100.0
    if widths[1] == 0:
        return 100.0
    return abs(widths[1] - widths[0]) / widths[0] * 100


def worst(errors):
    """The (label, error) pair with the largest error."""
    if not errors:
        raise SearchError("no errors to judge")
    best = None
    for label, error in errors:
        if not isinstance(error, (int, float)) or not math.isfinite(error) or error < 0:
            raise SearchError(f"error at {label} is {error}")
        if best is None or error > best[1]:
            best = (label, error)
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
