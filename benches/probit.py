import glob
import json
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from params import read_params, window_noise
from search import SearchError


class ProbitError(Exception):
    pass


def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def normal_pdf(x):
    return math.exp(-x * x / 2) / math.sqrt(2 * math.pi)


def probit_fit(levels, iterations=100):
    """Maximum-likelihood fit of P(1) = Phi((v - offset) / sigma) to (v, ones, total) per input level.

    Returns offset, sigma and their standard errors from the Fisher information."""
    levels = [(float(v), int(ones), int(total)) for v, ones, total in levels]
    if len(levels) < 3:
        raise ProbitError("fewer than three input levels")
    for v, ones, total in levels:
        if total <= 0 or not 0 <= ones <= total or not math.isfinite(v):
            raise ProbitError(f"bad level {v}: {ones} of {total}")
    if len({v for v, _, _ in levels}) != len(levels):
        raise ProbitError("an input level is repeated")

    # a fit needs decisions that overlap over more than one level, or the slope grows without bound
    highest_zero = max((v for v, ones, total in levels if ones < total), default=None)
    lowest_one = min((v for v, ones, total in levels if ones > 0), default=None)
    if highest_zero is None or lowest_one is None:
        raise ProbitError("every decision is the same")
    if highest_zero <= lowest_one:
        raise ProbitError("the decisions separate at one level, so the transition is not resolved")

    # start from a straight line through the empirical probits
    points = []
    for v, ones, total in levels:
        p = min(max((ones + 0.5) / (total + 1), 0.02), 0.98)
        points.append((v, inverse_cdf(p)))
    mean_v = sum(v for v, _ in points) / len(points)
    mean_z = sum(z for _, z in points) / len(points)
    spread = sum((v - mean_v) ** 2 for v, _ in points)
    b = sum((v - mean_v) * (z - mean_z) for v, z in points) / spread
    if b <= 0:
        b = 1.0 / math.sqrt(spread / len(points))
    a = mean_z - b * mean_v

    # fisher scoring in (a, b), with P(1) = Phi(a + b v)
    for _ in range(iterations):
        score_a = score_b = 0.0
        info_aa = info_ab = info_bb = 0.0
        for v, ones, total in levels:
            eta = a + b * v
            p = min(max(normal_cdf(eta), 1e-12), 1 - 1e-12)
            density = normal_pdf(eta)
            weight = density / (p * (1 - p))
            residual = (ones - total * p) * weight
            score_a += residual
            score_b += residual * v
            w = total * density * weight
            info_aa += w
            info_ab += w * v
            info_bb += w * v * v
        determinant = info_aa * info_bb - info_ab ** 2
        if determinant <= 0:
            raise ProbitError("the fit is singular")
        step_a = (info_bb * score_a - info_ab * score_b) / determinant
        step_b = (info_aa * score_b - info_ab * score_a) / determinant
        a += step_a
        b += step_b
        if abs(step_a) < 1e-10 * (1 + abs(a)) and abs(step_b) < 1e-10 * abs(b):
            break
    else:
        raise ProbitError("the fit did not converge")
    if b <= 0:
        raise ProbitError("the probability of a 1 falls as the input rises, so the input sign is swapped")

    var_a = info_bb / determinant
    var_b = info_aa / determinant
    cov_ab = -info_ab / determinant
    sigma = 1 / b
    offset = -a / b
    sigma_se = math.sqrt(var_b) / b ** 2
    offset_se = math.sqrt(max(var_a / b ** 2 + a * a * var_b / b ** 4 - 2 * a * cov_ab / b ** 3, 0.0))
    return {"offset": offset, "sigma": sigma, "offset_se": offset_se, "sigma_se": sigma_se}


def inverse_cdf(p):
    """Normal quantile by bisection, for the starting point only."""
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if normal_cdf(middle) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def read_values(text, names):
    """Values printed as 'name = number'; a missing, repeated or garbled value fails."""
    values = []
    for name in names:
        found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise ProbitError(f"{name}: expected one value, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ProbitError(f"{name}: not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise ProbitError(f"{name}: not finite")
        values.append(value)
    return values


def count_decisions(inputs, differences, vdd):
    """(input, ones, total, unresolved) per input level from the SR latch's qp - qn at each read."""
    if len(inputs) != len(differences) or not inputs:
        raise ProbitError("inputs and decisions do not match")
    counts = {}
    for v, difference in zip(inputs, differences):
        entry = counts.setdefault(v, [0, 0, 0])
        if difference > vdd / 2:
            entry[0] += 1
            entry[1] += 1
        elif difference < -vdd / 2:
            entry[1] += 1
        else:
            entry[2] += 1
    return [(v, ones, total, unresolved) for v, (ones, total, unresolved) in sorted(counts.items())]


def read_spectrum(path):
    """(frequency, density) rows of an ngspice wrdata file of one real vector."""
    if not os.path.isfile(path):
        raise ProbitError(f"no spectrum {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ProbitError(f"{path}:{number}: {len(fields)} fields, expected 2")
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except ValueError:
                raise ProbitError(f"{path}:{number}: not a number") from None
            if not (math.isfinite(density) and density >= 0 and frequency > 0):
                raise ProbitError(f"{path}:{number}: bad density")
            rows.append((frequency, density))
    if len(rows) < 2:
        raise ProbitError(f"{path}: fewer than two rows")
    return rows


def band_power(rows, low, high):
    """Mean of the squared density over the points between low and high."""
    inside = [density ** 2 for frequency, density in rows if low <= frequency <= high]
    if not inside:
        raise ProbitError(f"no points between {low:g} and {high:g} Hz")
    return sum(inside) / len(inside)


def source_sigma(power, sample):
    """Sigma of a random value held for sample whose one-sided density 2 sigma^2 sample equals power."""
    if not (power > 0 and sample > 0):
        raise ProbitError("noise power and sample time must be positive")
    return math.sqrt(power / (2 * sample))


def density_at(rows, frequency):
    return min(rows, key=lambda row: abs(math.log(row[0] / frequency)))[1]


VCM = 0.75
SAMPLE = 25e-12
PERIOD = 6e-9
HIGH = 3e-9
# levels within about 2.5 sigma of the expected 0.35 mV, where each decision tells most about sigma
LEVELS = [k * 0.2e-3 for k in range(-4, 5)]
PER_LEVEL = 96
SETTLE = 2
BAND = (0.5e9, 5e9)


class Bench:
    def __init__(self, seed):
        self.seed = seed
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.workdir = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.fixture = os.path.join(os.getcwd(), "benches", "comparator_fixture.spice")
        self.runs = 0

    def run(self, name, lines):
        self.runs += 1
        path = os.path.join(self.workdir, name)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=self.workdir, capture_output=True, text=True)
        if result.returncode != 0:
            raise ProbitError(f"ngspice failed on {name}: {result.stderr[-500:]}")
        return result.stdout

    def circuit(self, strobe, inputs, extra=()):
        # ngspice keeps the first seed option it reads, so this one goes ahead of the header's
        return [
            "probit noise run",
            f".option seed={self.seed}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.fixture}",
            f"vdd vdd 0 {self.vdd}",
            "vref vref_src 0 {vref}",
            "vpd pd_src 0 0",
            f"ven en_src 0 {self.vdd}",
            "vsmp smp_src 0 0",
            strobe,
            *inputs,
            "xfix vdd vdd vdd 0 vref_src pd_src en_src stb_src smp_src inp_src inn_src icmp icmp outp outn"
            " comparator_fixture",
            *extra,
            ".options method=gear reltol=1e-4",
        ]

    def noise(self, source):
        """Noise density of the storage-node difference referred to source, tracking (strobe low)."""
        probe = "ac 1" if source == "iprobe" else ""
        drive = "ac 1" if source == "vinp" else ""
        lines = self.circuit("vstb stb_src 0 0",
                             [f"vinp inp_src 0 dc {VCM} {drive}", f"vinn inn_src 0 {VCM}"],
                             [f"iprobe xfix.x1.sn xfix.x1.sp dc 0 {probe}"])
        lines += [".control", "set num_threads=1",
                  f"noise v(xfix.x1.sp,xfix.x1.sn) {source} dec 10 1meg 100g",
                  "setplot noise1", f"wrdata {source}.txt inoise_spectrum", ".endc", ".end"]
        self.run(f"noise_{source}.sp", lines)
        return read_spectrum(os.path.join(self.workdir, f"{source}.txt"))

    def decide(self, differential):
        """Sign of one noiseless decision from a fresh start, or 0 if it has not resolved."""
        lines = self.circuit(f"vstb stb_src 0 pwl(0 0 2n 0 2.1n {self.vdd})",
                             [f"vinp inp_src 0 {VCM + differential / 2}", f"vinn inn_src 0 {VCM - differential / 2}"])
        lines += [f".ic v(xfix.x1.qp)=0 v(xfix.x1.qn)={self.vdd}", ".control", "set num_threads=1",
                  "save xfix.x1.qp xfix.x1.qn", "tran 20p 6n 0 1n",
                  "let dq = v(xfix.x1.qp) - v(xfix.x1.qn)", "meas tran dq_end find dq at=5.9n", ".endc", ".end"]
        value = read_values(self.run("nominal.sp", lines), ["dq_end"])[0]
        if abs(value) < self.vdd / 2:
            return 0
        return 1 if value > 0 else -1

    def nominal_offset(self, span=5e-3, resolution=20e-6):
        """Input at which the noiseless decision turns; an unresolved decision is taken as that input."""
        low, high = -span, span
        if self.decide(low) != -1 or self.decide(high) != 1:
            raise ProbitError(f"the nominal offset is outside +-{span * 1e3:.0f} mV")
        while high - low > resolution:
            middle = (low + high) / 2
            sign = self.decide(middle)
            if sign == 0:
                return middle
            if sign > 0:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def decisions(self, centre, sigma_current):
        """Seeded transient: blocks of decisions at each input level, the first few of a block dropped."""
        strobes = len(LEVELS) * (PER_LEVEL + SETTLE)
        start = 2e-9
        points = ["0 0"]
        for k in range(strobes):
            rise = start + k * PERIOD
            points.append(f"{rise:.6e} 0 {rise + 100e-12:.6e} {self.vdd} {rise + HIGH:.6e} {self.vdd}"
                          f" {rise + HIGH + 100e-12:.6e} 0")
        strobe = f"vstb stb_src 0 pwl({' '.join(points)})"

        # the input moves as a block's first track phase starts
        inputs, reads = [], []
        plus, minus = [], []
        for index, level in enumerate(LEVELS):
            first = index * (PER_LEVEL + SETTLE)
            when = start + first * PERIOD - (PERIOD - HIGH) + 200e-12 if first else 0
            value = centre + level
            plus.append((when, VCM + value / 2))
            minus.append((when, VCM - value / 2))
            for k in range(first + SETTLE, first + SETTLE + PER_LEVEL):
                inputs.append(level)
                reads.append(start + k * PERIOD + HIGH - 100e-12)

        def stepped(name, node, steps):
            text = [f"0 {steps[0][1]}"]
            for (when, before), (later, after) in zip(steps, steps[1:]):
                text.append(f"{later:.6e} {before} {later + 200e-12:.6e} {after}")
            return f"{name} {node} 0 pwl({' '.join(text)})"

        stop = start + strobes * PERIOD
        lines = self.circuit(strobe, [stepped("vinp", "inp_src", plus), stepped("vinn", "inn_src", minus)],
                             [f"inoise xfix.x1.sn xfix.x1.sp dc 0 trrandom(2 {SAMPLE:.3e} 0 {sigma_current:.6e} 0)"])
        lines += [f".ic v(xfix.x1.qp)=0 v(xfix.x1.qn)={self.vdd}", ".control", "set num_threads=1",
                  "save xfix.x1.qp xfix.x1.qn", f"tran 20p {stop:.6e} 0 1n",
                  "let dq = v(xfix.x1.qp) - v(xfix.x1.qn)"]
        lines += [f"meas tran d{k} find dq at={when:.6e}" for k, when in enumerate(reads)]
        lines += [".endc", ".end"]
        output = self.run("decisions.sp", lines)
        differences = read_values(output, [f"d{k}" for k in range(len(reads))])
        return count_decisions(inputs, differences, self.vdd)


def load_one(folder, bench, name):
    """The one file called name in a run folder of bench; none or several fail."""
    found = glob.glob(os.path.join(folder, "spec", bench, "*", name))
    if len(found) != 1:
        raise ProbitError(f"{folder}: expected one {name}, found {len(found)}")
    return found[0]


def read_record(path):
    """A probit run record, with every figure that the report uses checked."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        for key in ("sigma", "sigma_se", "offset", "offset_se"):
            value = record["fit"][key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ProbitError(f"{path}: fit {key} is not a number")
        if not (record["fit"]["sigma"] > 0 and record["fit"]["sigma_se"] > 0):
            raise ProbitError(f"{path}: sigma and its error must be positive")
        record["levels"] = [(float(v), int(ones), int(total), int(open_count))
                            for v, ones, total, open_count in record["levels"]]
        for key in ("sigma_current_a", "current_density_a", "nominal_offset_v", "minutes", "decisions",
                    "unresolved", "sample_s"):
            record[key] = float(record[key])
        record["band_hz"] = [float(f) for f in record["band_hz"]]
        str(record["date"])
        if isinstance(record["seed"], bool) or not isinstance(record["seed"], int):
            raise ProbitError(f"{path}: the seed is not a whole number")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProbitError(f"{path}: garbled run record: {error!r}") from None
    if not record["levels"]:
        raise ProbitError(f"{path}: no input levels")
    return record


def read_parameters(path):
    """name and value pairs of a model parameter file; a garbled line fails."""
    try:
        values = read_params(path)
    except SearchError as error:
        raise ProbitError(str(error)) from None
    for name in ("cmp_noise", "cmp_tau_plus", "cmp_tau_minus", "cmp_handoff"):
        if name not in values or not (math.isfinite(values[name]) and values[name] > 0):
            raise ProbitError(f"{path}: no positive {name}")
    return values


def without_flicker(spectrum, corner):
    """The spectrum with every density below corner held at the density nearest corner."""
    floor = density_at(spectrum, corner)
    return [(frequency, floor if frequency < corner else density) for frequency, density in spectrum]


def agreement(sigma, sigma_se, estimate, spread=2.0):
    """Ratio of the fit to the estimate, their difference in standard errors, and whether that is within spread."""
    if not (sigma > 0 and sigma_se > 0 and estimate > 0):
        raise ProbitError("sigma, its error and the estimate must be positive")
    errors = (sigma - estimate) / sigma_se
    return {"ratio": sigma / estimate, "errors": errors, "agree": abs(errors) <= spread}


def pooled(records):
    """One fit over the summed decisions of runs made at the same input levels."""
    if not records:
        raise ProbitError("no runs to pool")
    levels = [round(v, 9) for v, _, _, _ in records[0]["levels"]]
    sums = {v: [0, 0] for v in levels}
    for record in records:
        if [round(v, 9) for v, _, _, _ in record["levels"]] != levels:
            raise ProbitError("the runs were made at different input levels")
        for v, ones, total, _ in record["levels"]:
            sums[round(v, 9)][0] += ones
            sums[round(v, 9)][1] += total
    return probit_fit([(v, ones, total) for v, (ones, total) in sums.items()])


def seed_spread(records):
    """Largest difference between two runs' sigma or offset, in their combined standard error, with its name."""
    worst = (0.0, None, 0.0)
    for index, first in enumerate(records):
        for second in records[index + 1:]:
            for key in ("sigma", "offset"):
                a, b = first["fit"], second["fit"]
                difference = abs(a[key] - b[key])
                errors = difference / math.hypot(a[f"{key}_se"], b[f"{key}_se"])
                if errors > worst[0]:
                    worst = (errors, key, difference)
    return worst


GENERATED = ("This file is generated by `benches/probit.py report` from the runs of `make probit`. Edit the"
             " generator rather than this file.")


def render(runs, estimate, white, builtin):
    """runs are (seed, record) pairs."""
    records = [record for _, record in runs]
    fit = pooled(records)
    check = agreement(fit["sigma"], fit["sigma_se"], estimate)
    white_check = agreement(fit["sigma"], fit["sigma_se"], white)
    mv = 1e3
    direction = "above" if check["ratio"] > 1 else "below"
    if check["agree"]:
        verdict = (f"The probit fit agrees with the model's estimate within two standard errors of the fit. The fit is"
                   f" {abs(check['ratio'] - 1) * 100:.0f}% {direction} the estimate"
                   f" ({abs(check['errors']):.1f} standard errors).")
    else:
        verdict = (f"The probit fit and the model's estimate disagree. The fit is {abs(check['ratio'] - 1) * 100:.0f}%"
                   f" {direction} the estimate ({(fit['sigma'] - estimate) * mv:+.3f} mV), which is"
                   f" {abs(check['errors']):.1f} standard errors of the fit.")
    first = records[0]
    lines = [
        "# Comparator noise by probit fit", "", GENERATED, "",
        "ngspice devices make no noise in a transient, so the comparator noise that the real-number model uses"
        " (cmp_noise) is an estimate. It is the track-state `.noise` spectrum of the preamplifier, referred to the"
        " comparator input and weighted by the decision's own track and regeneration windows. This record checks"
        " that estimate against decisions of the extracted core in a transient, with the noise put in as a seeded"
        " random current.",
        "",
        "## Result",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| Input-referred noise from the probit fit, extracted core, tt, {len(runs)} seeds pooled |"
        f" {fit['sigma'] * mv:.3f} mV rms (standard error {fit['sigma_se'] * mv:.3f} mV) |",
        f"| Model estimate cmp_noise, same corner and core | {estimate * mv:.3f} mV rms |",
        f"| Model estimate with the density below 0.5 GHz held at its 0.5 GHz value (no flicker) | {white * mv:.3f} mV rms |",
        f"| The model's built-in tt value (model/params/tt.params) | {builtin * mv:.3f} mV rms |",
        f"| Fit over estimate | {check['ratio']:.2f} ({check['errors']:+.1f} standard errors) |",
        f"| Fit over the estimate without flicker | {white_check['ratio']:.2f} ({white_check['errors']:+.1f} standard errors) |",
        f"| Residual offset of the fit from the noiseless threshold | {fit['offset'] * mv:+.3f} mV"
        f" (standard error {fit['offset_se'] * mv:.3f} mV) |",
        "",
        verdict,
        "",
        "Flicker noise is in the estimate but not in the transient, whose source is white. The estimate without"
        " flicker shows how much of any difference that explains.",
        "",
    ]
    errors, key, difference = seed_spread(records)
    if errors > 2:
        name = "sigmas" if key == "sigma" else "residual offsets"
        lines += [f"The seeds' {name} differ by {difference * mv:.3f} mV, which is {errors:.1f} times their combined"
                  " standard error. The standard errors treat every decision as independent, so they may be too"
                  " small, and the disagreement above may be less certain than its count of standard errors.", ""]
    lines += [
        "## Method",
        "",
        "The bench is the comparator fixture of the critical-time bench (extracted core, bias and phase generator as"
        " schematics) at tt in fast mode. A `.noise` run in the track state gives the noise of v(sp, sn) referred to"
        " a current source between the storage nodes. Its mean power over"
        f" {first['band_hz'][0] / 1e9:.1f} to {first['band_hz'][1] / 1e9:.0f} GHz"
        f" ({first['current_density_a'] * 1e12:.3f} pA/rtHz) sizes a Gaussian `trrandom` current between the same"
        f" nodes, which takes a new value every {first['sample_s'] * 1e12:.0f} ps"
        f" (sigma {first['sigma_current_a'] * 1e6:.3f} uA) with the run's own seed.",
        "",
        "The noiseless threshold is first found by bisecting a DC input over single decisions"
        f" ({first['nominal_offset_v'] * mv:+.4f} mV). One transient then makes a decision every 6 ns"
        " (3 ns of tracking) at each input level around that threshold, drops the first two decisions after each"
        " level change, and reads the SR latch before the strobe falls. A maximum-likelihood probit fit of the"
        " probability of a 1 against the input gives sigma and a residual offset, with standard errors from the"
        " Fisher information. The runs differ only in their seed, and the result fits their summed decisions.",
        "",
        "The injected source has the same density in the regeneration phase as in the track state, as the"
        " estimate assumes, so the check covers the window weighting and the regeneration, and not the change of"
        " the noise sources between the phases.",
        "",
        "## Runs",
        "",
        "| Seed | Date | Minutes | Decisions | Unresolved | Sigma (mV) | Standard error (mV) | Residual offset (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for seed, record in runs:
        own = record["fit"]
        lines.append(f"| {seed} | {record['date']} | {record['minutes']:.0f} | {record['decisions']:.0f} |"
                     f" {record['unresolved']:.0f} | {own['sigma'] * mv:.3f} | {own['sigma_se'] * mv:.3f} |"
                     f" {own['offset'] * mv:+.3f} |")
    lines += [
        "",
        "Each run is `signoff sim tests/cases/upset_sweep.toml probit_seedSEED --corner tt --at fast=1`, and the"
        " estimate comes from `signoff sim tests/cases/upset_sweep.toml model_params --corner tt --at fast=1`."
        " `make probit` runs them all and writes this file.",
        "",
        "## Decisions",
        "",
        "| Input from the threshold (mV) | " + " | ".join(f"Ones, seed {seed}" for seed, _ in runs) + " | Decisions | Unresolved |",
        "|---|" + "---|" * (len(runs) + 2),
    ]
    for index, (v, _, _, _) in enumerate(first["levels"]):
        ones = [record["levels"][index][1] for record in records]
        total = sum(record["levels"][index][2] for record in records)
        unresolved = sum(record["levels"][index][3] for record in records)
        lines.append(f"| {v * mv:+.2f} | " + " | ".join(str(n) for n in ones) + f" | {total} | {unresolved} |")
    lines.append("")
    return "\n".join(lines)


def report(output, model_folder, builtin_path, *run_folders):
    if not run_folders:
        raise ProbitError("no probit runs given")
    runs = []
    for folder in run_folders:
        record = read_record(load_one(folder, "probit_seed*", "probit.json"))
        runs.append((record["seed"], record))
    if len({seed for seed, _ in runs}) != len(runs):
        raise ProbitError("two runs share a seed")
    folder = os.path.dirname(load_one(model_folder, "model_params", "model.params"))
    values = read_parameters(os.path.join(folder, "model.params"))
    spectrum = read_spectrum(os.path.join(folder, "preamp_noise.txt"))
    white = window_noise(without_flicker(spectrum, runs[0][1]["band_hz"][0]), values["cmp_tau_plus"],
                         values["cmp_tau_minus"], values["cmp_handoff"])
    builtin = read_parameters(builtin_path)["cmp_noise"]
    text = render(runs, values["cmp_noise"], white, builtin)
    with open(output, "w") as handle:
        handle.write(text)
    print(text.split("## Method")[0])


def main(argv):
    if len(argv) != 3 or argv[1] != "--seed" or not argv[2].isdigit() or int(argv[2]) < 1:
        raise ProbitError("usage: probit.py --seed N, with N a positive whole number")
    bench = Bench(int(argv[2]))
    began = time.time()

    # equivalent differential current noise at the storage nodes, white over the decision's band
    current = bench.noise("iprobe")
    voltage = bench.noise("vinp")
    power = band_power(current, *BAND)
    sigma_current = source_sigma(power, SAMPLE)
    for frequency in (1e7, 1e8, 1e9, 1e10):
        print(f"at {frequency:.0e} Hz: storage-node current {density_at(current, frequency) * 1e12:.3f} pA/rtHz,"
              f" input {density_at(voltage, frequency) * 1e9:.2f} nV/rtHz")
    print(f"noise source: {math.sqrt(power) * 1e12:.3f} pA/rtHz over {BAND[0]:.1e} to {BAND[1]:.1e} Hz,"
          f" held {SAMPLE * 1e12:.0f} ps, sigma {sigma_current * 1e6:.3f} uA")

    centre = bench.nominal_offset()
    print(f"nominal offset {centre * 1e3:+.4f} mV from {bench.runs - 2} noiseless decisions")

    counts = bench.decisions(centre, sigma_current)
    unresolved = sum(c[3] for c in counts)
    total = sum(c[2] + c[3] for c in counts)
    for v, ones, decided, open_count in counts:
        print(f"input {v * 1e3:+.2f} mV from the nominal offset: {ones} ones in {decided}"
              f"{f', {open_count} unresolved' if open_count else ''}")
    if unresolved > 0.02 * total:
        raise ProbitError(f"{unresolved} of {total} decisions unresolved")
    fit = probit_fit([(v, ones, decided) for v, ones, decided, _ in counts])

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "date": time.strftime("%Y-%m-%d"), "seed": bench.seed,
        "band_hz": list(BAND), "sample_s": SAMPLE, "current_density_a": math.sqrt(power),
        "sigma_current_a": sigma_current,
        "current_spectrum": current, "input_spectrum": voltage,
        "nominal_offset_v": centre, "levels": counts, "fit": fit,
        "decisions": total, "unresolved": unresolved, "minutes": (time.time() - began) / 60,
    }
    with open(os.path.join(bench.workdir, "probit.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"decisions = {total}")
    print(f"unresolved = {unresolved}")
    print(f"residual_offset_mv = {fit['offset'] * 1e3:.4f}")
    print(f"sigma_mv = {fit['sigma'] * 1e3:.4f}")
    print(f"sigma_se_mv = {fit['sigma_se'] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["report"]:
            if len(sys.argv) < 6:
                raise ProbitError("usage: probit.py report OUTPUT MODEL_FOLDER BUILTIN_PARAMS RUN_FOLDER...")
            report(*sys.argv[2:])
        else:
            main(sys.argv)
    except ProbitError as error:
        print(f"probit failed: {error}", file=sys.stderr)
        sys.exit(1)
