import json
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import BITS, LSB, MeasureError, crossings, read_codes, read_table, value_at

CHARGE = 0.1e-12
# array over the whole top-plate capacitance, with the attenuation capacitor and the comparator's gate
ATTENUATION = 0.587
COLUMNS = ["valid", "sample", "strobe", "top_p", "top_n"] + [f"data{bit}" for bit in range(BITS)]
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[munpf])?", text.lower())
    if not found or found.group(2) == "meg":
        raise MeasureError(f"not a time: {text}")
    return float(found.group(1)) * SCALE[found.group(2) or ""]


def logical_lines(deck):
    """Deck lines with their + continuations joined."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_hits(deck):
    """(name, node, polarity, time) of every instance of the hit subcircuit; at least one must be there."""
    hits = []
    for line in logical_lines(deck):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("xhit"):
            continue
        if len(fields) != 5 or fields[3].lower() != "hit" or not fields[4].lower().startswith("t0="):
            raise MeasureError(f"hit not understood: {line}")
        name, plus, minus = fields[:3]
        # the source draws current out of its first node
        node, polarity = (minus, "up") if plus == "vdd" else (plus, "down")
        if polarity == "down" and minus != "0":
            raise MeasureError(f"{name}: a hit runs between a node and vdd or ground")
        hits.append((name, node.split(".")[-1], polarity, spice_number(fields[4][3:])))
    if not hits:
        raise MeasureError("no hits in the deck")
    return hits


def hit_charge(deck):
    """Charge of the hit subcircuit's pwl current, whose times are written from t0."""
    inside, points = False, None
    for line in logical_lines(deck):
        fields = line.split()
        if fields[:2] == [".subckt", "hit"]:
            inside = True
        elif inside and fields and fields[0].lower().startswith(".ends"):
            break
        elif inside and "pwl(" in line.lower():
            if points is not None:
                raise MeasureError("the hit subcircuit has two sources")
            body = line[line.lower().index("pwl(") + 4:line.rindex(")")].split()
            if len(body) % 2:
                raise MeasureError("the hit's pwl has an odd number of values")
            points = []
            for when, value in zip(body[::2], body[1::2]):
                if when == "0":
                    continue
                found = re.fullmatch(r"\{t0(?:\+([^}]+))?\}", when)
                if not found:
                    raise MeasureError(f"hit time {when} is not written from t0")
                points.append((spice_number(found.group(1) or "0"), spice_number(value)))
    if not points:
        raise MeasureError("no hit subcircuit with a pwl source in the deck")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("the hit's times must increase")
    if points[0][1] != 0 or points[-1][1] != 0:
        raise MeasureError("the hit must start and end at zero current")
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def read_deck(text):
    """The deck's hits, once its hit subcircuit is found to carry the bench's charge."""
    hits = read_hits(text)
    charge = hit_charge(text)
    if abs(charge - CHARGE) > 0.01 * CHARGE:
        raise MeasureError(f"the hit carries {charge * 1e12:.4f} pC, not {CHARGE * 1e12:.2f} pC")
    return hits


def analyse(table, hits, vdd):
    """One entry a hit: its conversion's code against the unhit code, and the plate step it left."""
    results = read_codes(table, vdd)
    falls = crossings(table["time"], table["sample"], vdd / 2, rising=False)
    strobes = crossings(table["time"], table["strobe"], vdd / 2, rising=True)
    conversions = []
    for edge, code in results:
        earlier = [t for t in falls if t < edge]
        if not earlier:
            raise MeasureError(f"result at {edge:g} s with no sampling before it")
        conversions.append({"end": edge, "sampled": earlier[-1], "code": code, "hit": None})

    for hit in hits:
        later = [c for c in conversions if c["end"] > hit[3]]
        if not later or later[0]["hit"] is not None:
            raise MeasureError(f"{hit[0]} at {hit[3]:g} s has no conversion of its own")
        later[0]["hit"] = hit

    references = [c for c in conversions if c["hit"] is None]
    if not references:
        raise MeasureError("no conversion without a hit")
    if len({c["code"] for c in references}) != 1:
        raise MeasureError(f"unhit codes differ: {[c['code'] for c in references]}")
    reference = references[0]

    step = table["time"][1] - table["time"][0]
    entries = []
    for conversion in conversions:
        if conversion["hit"] is None:
            continue
        name, node, polarity, when = conversion["hit"]
        offset = when - conversion["sampled"]
        decided = sum(1 for t in strobes if conversion["sampled"] < t < when)

        # differential plate step 2 ns after the hit, against the unhit conversion at the same point
        after = conversion["sampled"] + offset + 2e-9
        after = table["time"][0] + step * -(-(after - table["time"][0]) // step)
        moved = value_at(table["time"], table["top_p"], after) - value_at(table["time"], table["top_n"], after)
        again = reference["sampled"] + (after - conversion["sampled"])
        still = value_at(table["time"], table["top_p"], again) - value_at(table["time"], table["top_n"], again)
        plate = moved - still
        entries.append({
            "hit": name, "node": node, "polarity": polarity,
            "from_sampling_ns": offset * 1e9, "decided": decided,
            "code": conversion["code"], "unhit": reference["code"],
            "error_lsb": conversion["code"] - reference["code"],
            "plate_mv": plate * 1e3,
            "input_lsb": -plate / ATTENUATION / LSB,
        })
    return entries


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if vdd != vdd:
        raise MeasureError("SIGNOFF_VDD is not set")
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise MeasureError(f"no deck {deck}")
    with open(deck) as handle:
        hits = read_deck(handle.read())
    table = read_table(os.path.join(folder, "plates.txt"), COLUMNS)
    entries = analyse(table, hits, vdd)
    for e in entries:
        print(f"{e['hit']} {e['node']} {e['polarity']} {e['from_sampling_ns']:+.1f} ns from the end of sampling,"
              f" {e['decided']} bits decided: code {e['code']} against {e['unhit']} ({e['error_lsb']:+d} LSB),"
              f" plate step {e['plate_mv']:+.2f} mV, {e['input_lsb']:+.1f} LSB at the input")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "date": time.strftime("%Y-%m-%d"),
              "charge_pc": CHARGE * 1e12, "attenuation": ATTENUATION, "hits": entries}
    with open(os.path.join(folder, "plates.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"max_code_error_lsb = {max(abs(e['error_lsb']) for e in entries)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError) as error:
        print(f"upset_plates: {error}", file=sys.stderr)
        sys.exit(1)
