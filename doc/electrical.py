import argparse
import csv
import re
import sys

# row, parameter, conditions, source
ROWS = [
    ("conversion_typical", "code error, whole conversions", "tt, each mode", "schematic, extracted core"),
    ("dc_codes", "code error, nine DC inputs across the range", "fast mode", "schematic, extracted core"),
    ("decision_time", "decision time, 0.9 mV after a full-scale opposite decision, strobe to outp",
     "fast mode, slower of outp rising and falling", "extracted core"),
    ("offset_sigma", "comparator offset, sigma of 30 mismatch samples", "tt, each mode", "extracted core"),
    ("offset_sigma_ss_cold", "comparator offset, sigma of 30 mismatch samples", "ss_cold, each mode",
     "extracted core"),
    ("offset_sigma_hot_fast", "comparator offset, sigma of 30 mismatch samples", "ff, 105 C, 1.08 V, each mode",
     "extracted core"),
    ("critical_time", "critical time, 0.1 pC at 17.6 mV, storage nodes", "each mode", "extracted core"),
    ("model_agreement", "model critical time against the extracted core", "each mode", "model, extracted core"),
    ("model_window_agreement", "model upset window against the extracted core, 0.01 to 0.1 pC, 5 to 20 LSB",
     "fast mode", "model, extracted core"),
    ("model_window_agreement_slow", "model upset window against the extracted core, same points", "ss_cold, slow mode",
     "model, extracted core"),
    ("bias_startup", "bias settling to 2% after supply ramp or pd release", "each mode",
     "schematic, extracted core as load"),
    ("wakeup", "first correct code after pd release", "ss_cold, each mode", "schematic, extracted core"),
    ("supply_current", "vdd and vref current, analog part", "tt, fast mode", "schematic, extracted core"),
    ("powerdown_current", "vdd and vref current in power-down", "tt, 27 C", "schematic, extracted core"),
    ("sndr", "SNDR, near-Nyquist sine, 0.5 dB below full scale", "tt, each mode", "model"),
    ("sndr_stretch", "SNDR, the stretch figure", "tt, each mode", "model"),
    ("sampling_ron_spread", "spread of the MSB sampling gate's Ron over 0 to 0.9 V", "", "schematic"),
    ("sampling_settling", "sampling settling to 1/4 LSB after a full-scale step", "", "schematic"),
    ("dac_settling", "DAC settling to 1/4 LSB, 50 ohm reference source", "", "schematic"),
    ("hot_fast_codes", "code error, 16 seeded DC inputs near the ends, the quarters and mid-scale",
     "ff, 105 C, 1.08 V, fast mode", "schematic, extracted core"),
    ("top_plate_headroom", "vdd minus the highest floating top plate", "ff, 105 C, 1.08 V",
     "schematic, extracted core"),
    ("top_plate_droop", "top-plate droop over one conversion, referred to the input", "ff, 105 C, 1.08 V",
     "schematic, extracted core"),
    ("bias_loop_phase_margin", "phase margin of the bias's cold-branch loop, cmp_en low and high", "",
     "schematic, extracted core as load"),
    ("bias_loop_phase_margin_hot_fast", "phase margin of the cold-branch loop", "ff, 105 C, 1.08 V",
     "schematic, extracted core as load"),
    ("bias_loop_phase_margin_cold_slow", "phase margin of the cold-branch loop", "ss, -40 C, 1.32 V",
     "schematic, extracted core as load"),
    ("bias_beta_loop_gain", "largest loop gain of the beta multiplier over frequency", "", "schematic, extracted core as load"),
    ("bias_icmp_ringing", "passes of icmp beyond 2% of its final value after a 100 nA step into the loop", "cmp_en high",
     "schematic, extracted core as load"),
    ("bias_icmp_ringing_hot_fast", "passes of icmp beyond 2% after the same step", "ff, 105 C, 1.08 V, cmp_en high",
     "schematic, extracted core as load"),
    ("logic_bench", "failures of the logic's self-checking bench", "Icarus", "RTL"),
    ("logic_reset", "unknown outputs after reset", "Icarus", "RTL"),
    ("flow_setup_slack", "worst setup slack, 5% derate", "slow and fast Liberty", "routed logic"),
    ("flow_hold_slack", "worst hold slack, 5% derate", "slow and fast Liberty", "routed logic"),
    ("flow_violations", "routing and DRC violations", "", "routed logic"),
]


class TableError(Exception):
    pass


def read_values(path):
    """Values of each row as (where, value, unit), from the sign-off run's values.csv."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
            rows.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return rows


def spread(values):
    """Least, typical (the tt value, or the least if tt has none) and greatest."""
    numbers = [value for _, value, _ in values]
    typical = [value for where, value, _ in values if re.match(r"tt\b", where)]
    least, greatest = min(numbers), max(numbers)
    return least, (sum(typical) / len(typical) if typical else None), greatest


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def table(values, limits, run):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row, parameter, conditions, source in ROWS:
        if row not in values:
            raise TableError(f"row {row} is not in the run")
        least, typical, greatest = spread(values[row])
        unit = values[row][0][2]
        lines.append(f"| {parameter} | {conditions} | {number(least)} | {number(typical)} | {number(greatest)} "
                     f"| {unit} | {limits.get(row, '')} | {source} |")
    lines.append("")
    lines.append(f"Run: {run}.")
    return "\n".join(lines)


def read_limits(path):
    """'at most N' or 'at least N' of each row, from the sign-off run's table.md, in the order of its rows."""
    limits = []
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[1].startswith("at "):
                limits.append(cells[1] + (" (stretch)" if "stretch" in cells[7] else ""))
    return limits


def main():
    parser = argparse.ArgumentParser(description="the datasheet's electrical table from a sign-off run")
    parser.add_argument("values", help="build/signoff/skolatchsar/spec/values.csv")
    parser.add_argument("--run", required=True, help="the run, printed under the table")
    args = parser.parse_args()
    values = read_values(args.values)
    found = read_limits(args.values.replace("values.csv", "table.md"))
    if len(found) != len(values):
        raise TableError(f"{len(found)} limits for {len(values)} rows")
    print(table(values, dict(zip(values, found)), args.run))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        print(f"electrical table: {error}", file=sys.stderr)
        sys.exit(1)
