import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from search import SearchError, hit_current, hit_pwl, read_figures

VCM = 0.75
LEAD = 3.5e-9
CRITICAL_INPUT = 17.6e-3
SMALL_INPUT = 0.9e-3
DECISION_FIGURES = ("t_strobe", "t_edge", "t_phi2", "t_handoff", "q_p", "q_n", "swing_end", "swing_peak", "t_quarter",
                    "t_three_quarters")
HIT_FIGURES = ("t_hit", "sp_before", "d_before", "d_top", "t_top")
UP_HIT_FIGURES = HIT_FIGURES + ("t_high", "t_low")
# the largest charge of the window benches, long enough before the strobe for the node to come back
HIT_CHARGE = 0.1e-12
HIT_LEAD = 2.5e-9
HIT_RISE = 10e-12
HIT_FALL = 200e-12
GROUPS = ("comparator", "noise", "dac", "tracking", "wakeup")
TRACK_LEVELS = [0.0, 0.1, 0.2, 0.3, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9]
NEEDS = {
    "comparator": ("comparator_core", "bias", "phase_gen"),
    "noise": ("comparator_core", "bias", "phase_gen"),
    "dac": ("cdac", "sample_switch"),
    "tracking": ("cdac", "sample_switch", "dac_switch"),
    "wakeup": ("comparator_core", "bias", "phase_gen"),
}

# flicker below this sits still over a record of about a thousand conversions, so it acts as offset
NOISE_LOW = 1e3
NOISE_HIGH = 1e11


class Corner:
    """The run's corner and mode, from the environment that the sign-off command sets."""

    def __init__(self, environ=os.environ):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.workdir = environ["SIGNOFF_DIR"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SearchError(f"{missing} is not set; run through the sign-off command")
        self.name = environ.get("SIGNOFF_CORNER", "unknown")
        self.fast = float(environ.get("SIGNOFF_FAST", "1")) > 0.5
        with open(self.netlist) as handle:
            self.cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))

    def require(self, group):
        missing = [cell for cell in NEEDS[group] if cell not in self.cells]
        if missing:
            raise SearchError(f"{group} runs need {', '.join(missing)} in the bench's cell list")

    # slow mode raises cmp_en 312.5 ns before the strobe, as the logic does
    @property
    def strobe_at(self):
        return LEAD if self.fast else 312.5e-9 + LEAD

    def enable_source(self):
        if self.fast:
            return f"ven en_src 0 {self.vdd}"
        return f"ven en_src 0 pwl(0 0 {LEAD} 0 {LEAD + 100e-12} {self.vdd})"


def simulate(corner, name, lines, figures):
    path = os.path.join(corner.workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=corner.workdir, capture_output=True, text=True)
    with open(os.path.join(corner.workdir, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SearchError(f"ngspice failed on {name}: {result.stderr[-500:]}")
    return read_figures(result.stdout, figures)


def fixture_lines(corner, title, inp, inn, strobe, enable=None, pd="vpd pd_src 0 0"):
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {os.path.join(ROOT, 'benches', 'comparator_fixture.spice')}",
        f"vdd vdd 0 {corner.vdd}",
        f"vddc vddc 0 {corner.vdd}",
        "vref vref_src 0 {vref}",
        pd,
        enable or corner.enable_source(),
        strobe,
        "vsmp smp_src 0 0",
        f"vinp inp_src 0 {inp}",
        f"vinn inn_src 0 {inn}",
        "xfix vdd vddc vdd 0 vref_src pd_src en_src stb_src smp_src inp_src inn_src icmp_bias icmp outp outn"
        " comparator_fixture",
        "vicmp icmp_bias icmp 0",
        ".options method=gear reltol=1e-4",
    ]


def comparator_small_signal(corner, strobe=False):
    """Conductance, node capacitance and gain of the preamp at its balanced point, with phi1 high, or
    with the strobe held high (diode switch open), where the conductance is the latch's negative one."""
    level = corner.vdd if strobe else 0
    name = "latch_ac" if strobe else "preamp_ac"
    lines = fixture_lines(corner, "preamp small signal", f"dc {VCM} ac 0", f"dc {VCM} ac 0", f"vstb stb_src 0 {level}",
                          enable=f"ven en_src 0 {corner.vdd}")
    lines += [
        "iprobe xfix.x1.sn xfix.x1.sp dc 0 ac 1",
        f".ic v(xfix.x1.qp)=0 v(xfix.x1.qn)={corner.vdd}",
        ".control",
        "set num_threads=1",
        "op",
        "let node_offset = v(xfix.x1.sp) - v(xfix.x1.sn)",
        'echo "node_offset = $&node_offset"',
        "ac dec 1 1meg 1g",
        "let zd = v(xfix.x1.sp) - v(xfix.x1.sn)",
        "let track_g = 2 * real(1 / zd[0])",
        "let node_c = 2 * imag(1 / zd[3]) / (2 * pi * 1e9)",
        'echo "track_g = $&track_g"',
        'echo "node_c = $&node_c"',
        "alter iprobe ac = 0",
        "alter vinp ac = 0.5",
        "alter vinn ac = -0.5",
        "ac lin 1 1meg 1meg",
        "let gain = real(v(xfix.x1.sp) - v(xfix.x1.sn))",
        'echo "gain = $&gain"',
        ".endc",
        ".end",
    ]
    return simulate(corner, name, lines, ["node_offset", "track_g", "node_c", "gain"])


def comparator_decisions(corner):
    """Strobe to phi1 edge, hand-off, tau-, swing and slew from decisions without a hit."""
    half = corner.vdd / 2
    t_stop = corner.strobe_at + 5e-9
    strobe = f"vstb stb_src 0 pwl(0 0 {corner.strobe_at} 0 {corner.strobe_at + 100e-12} {corner.vdd})"
    results = {}
    for label, inp in (("plus", CRITICAL_INPUT), ("minus", -CRITICAL_INPUT), ("small", SMALL_INPUT)):
        # the sr latch starts on the opposite decision, as in the window search
        high, low = ("qn", "qp") if inp > 0 else ("qp", "qn")
        winner = "lp" if inp > 0 else "ln"
        lines = fixture_lines(corner, "decision without a hit", VCM + inp / 2, VCM - inp / 2, strobe)
        lines += [
            f".ic v(xfix.x1.{high})={corner.vdd} v(xfix.x1.{low})=0",
            ".control",
            "set num_threads=1",
            "save xfix.strobe xfix.phi1b xfix.phi2 xfix.x1.sp xfix.x1.sn xfix.x1.lp xfix.x1.ln xfix.x1.qp xfix.x1.qn",
            f"tran 5p {t_stop:.6e} 0 1n",
            f"meas tran t_strobe when v(xfix.strobe)={half} rise=1",
            f"meas tran t_edge when v(xfix.phi1b)={half} rise=1",
            f"meas tran t_phi2 when v(xfix.phi2)={half} rise=1",
            f"meas tran t_handoff when v(xfix.x1.{winner})={half} rise=1",
            f"meas tran q_p find v(xfix.x1.qp) at={t_stop - 10e-12:.6e}",
            f"meas tran q_n find v(xfix.x1.qn) at={t_stop - 10e-12:.6e}",
            "let growth = v(xfix.x1.sn) - v(xfix.x1.sp)",
            "meas tran t_5 when growth=5m rise=1 from=t_edge",
            "meas tran t_50 when growth=50m rise=1 from=t_edge",
            # the rails clip the regenerated nodes; the strobe stays high, so the swing settles
            "let swing = abs(growth)",
            f"meas tran swing_end find swing at={t_stop - 10e-12:.6e}",
            f"meas tran swing_top max swing from={corner.strobe_at:.6e} to={t_stop - 10e-12:.6e}",
            'echo "swing_peak = $&swing_top"',
            # the input pair still splits the tail while the nodes part, so they slew at about half
            # the tail current; the slew is taken between a quarter and three quarters of the swing
            "let quarter = 0.25 * swing_end",
            "let three_quarters = 0.75 * swing_end",
            "meas tran t_quarter when swing=$&quarter rise=1 from=t_edge",
            "meas tran t_three_quarters when swing=$&three_quarters rise=1 from=t_edge",
        ]
        names = list(DECISION_FIGURES)
        if label == "small":
            names += ["t_5", "t_50"]
        elif label == "plus":
            names.append("t_50")
        lines += [".endc", ".end"]
        values = simulate(corner, f"decision_{label}", lines, names)
        right = (values["q_p"] - values["q_n"] > 0.5 * corner.vdd) == (inp > 0)
        if abs(values["q_p"] - values["q_n"]) < 0.5 * corner.vdd or not right:
            raise SearchError(f"wrong decision at {inp * 1e3:+.1f} mV")
        results[label] = values
    return results


def comparator_hits(corner):
    """v(sp) - v(sn) after an up hit on sp and a down hit on sn in the track phase, at zero input."""
    t_hit = corner.strobe_at - HIT_LEAD
    strobe = f"vstb stb_src 0 pwl(0 0 {corner.strobe_at} 0 {corner.strobe_at + 100e-12} {corner.vdd})"
    points = " ".join(f"{t:.6e} {i:.6e}" for t, i in hit_pwl(t_hit, HIT_CHARGE, HIT_RISE, HIT_FALL))
    runs = {}
    for polarity, node, ends in (("up", "sp", "vdd xfix.x1.sp"), ("down", "sn", "xfix.x1.sn 0")):
        lines = fixture_lines(corner, f"{polarity} hit on {node} while tracking", VCM, VCM, strobe)
        lines += [
            f"ihit {ends} pwl({points})",
            f".ic v(xfix.x1.qp)=0 v(xfix.x1.qn)={corner.vdd}",
            ".control",
            "set num_threads=1",
            "save xfix.x1.sp xfix.x1.sn",
            f"tran 5p {corner.strobe_at:.6e} 0 20p",
            f'echo "t_hit = {t_hit:.6e}"',
            "let d = v(xfix.x1.sp) - v(xfix.x1.sn)",
            f"meas tran sp_before find v(xfix.x1.sp) at={t_hit - 10e-12:.6e}",
            f"meas tran d_before find d at={t_hit - 10e-12:.6e}",
            f"meas tran d_max max d from={t_hit:.6e} to={corner.strobe_at:.6e}",
            f"meas tran top_at max_at d from={t_hit:.6e} to={corner.strobe_at:.6e}",
            'echo "d_top = $&d_max"',
            'echo "t_top = $&top_at"',
        ]
        if polarity == "up":
            # sp comes back below the supply through three quarters and a quarter of its headroom
            lines += [
                f"let high = d_before + 0.75 * ({corner.vdd} - sp_before)",
                f"let low = d_before + 0.25 * ({corner.vdd} - sp_before)",
                f"meas tran t_high when d=$&high fall=1 from={t_hit:.6e}",
                f"meas tran t_low when d=$&low fall=1 from={t_hit:.6e}",
            ]
        lines += [".endc", ".end"]
        names = UP_HIT_FIGURES if polarity == "up" else HIT_FIGURES
        runs[polarity] = simulate(corner, f"hit_{polarity}", lines, names)
    return runs


def hit_charge_between(start, stop):
    """Charge of the specification's hit pulse delivered from start to stop after it begins."""
    def delivered(age):
        age = max(age, 0.0)
        return HIT_CHARGE / (HIT_FALL - HIT_RISE) * (HIT_FALL * (1 - math.exp(-age / HIT_FALL))
                                                     - HIT_RISE * (1 - math.exp(-age / HIT_RISE)))
    return delivered(stop) - delivered(start)


def node_limits(runs, cp, vdd):
    """Headroom, recovery current and conductance above the supply of a node pushed up, and the
    peak of a node pushed down.

    Below the supply, cp dv/dt = i_hit - i_up while sp comes back through the middle half of its
    headroom, so i_up is cp times the fall plus the hit's charge in that time, over the time. Above
    the supply the reversed cross-coupled pmos adds g (v - headroom), and at the peak that and i_up
    carry the whole hit current."""
    up, down = runs["up"], runs["down"]
    headroom = vdd - up["sp_before"]
    up_peak = up["d_top"] - up["d_before"]
    down_peak = down["d_top"] - down["d_before"]
    if not 0 < headroom < vdd:
        raise SearchError(f"sp tracks at {up['sp_before']:.3f} V, outside the supply")
    if not headroom < up_peak < 2 * vdd:
        raise SearchError(f"up hit moves v(sp) - v(sn) by {up_peak:.3f} V, not above the {headroom:.3f} V"
                          " of headroom")
    if not 0.02 * vdd < down_peak < up_peak:
        raise SearchError(f"down hit moves v(sp) - v(sn) by {down_peak:.3f} V, outside 0.02 vdd to the up hit's"
                          f" {up_peak:.3f} V")
    duration = up["t_low"] - up["t_high"]
    if not (up["t_hit"] < up["t_top"] < up["t_high"] and duration > 0):
        raise SearchError(f"up hit recovers out of order: peak at {up['t_top']:.4g} s, three quarters at"
                          f" {up['t_high']:.4g} s, a quarter at {up['t_low']:.4g} s")
    charge = hit_charge_between(up["t_high"] - up["t_hit"], up["t_low"] - up["t_hit"])
    current = (cp * 0.5 * headroom + charge) / duration
    at_peak = hit_current(up["t_top"] - up["t_hit"], HIT_CHARGE, HIT_RISE, HIT_FALL)
    conductance = (at_peak - current) / (up_peak - headroom)
    if conductance <= 0:
        raise SearchError(f"the hit current at the peak is below the recovery current of {current * 1e6:.1f} uA")
    return {"cmp_up_headroom": headroom, "cmp_up_current": current, "cmp_up_conductance": conductance,
            "cmp_down_peak": down_peak}


def comparator(corner):
    corner.require("comparator")
    small = comparator_small_signal(corner)
    decisions = comparator_decisions(corner)
    gain = -small["gain"]
    if not (small["track_g"] > 0 and small["node_c"] > 0 and gain > 0):
        raise SearchError(f"preamp not tracking: g {small['track_g']:.3g}, c {small['node_c']:.3g}, gain {gain:.3g}")
    handoffs = [decisions[label]["t_handoff"] - decisions[label]["t_edge"] for label in ("plus", "minus")]
    small_run = decisions["small"]
    latched = [decisions[label] for label in ("plus", "minus")]
    saturation = saturation_voltage(latched, corner.vdd)
    gm = gain * small["track_g"]
    latch_gm, latch_cp = latch_state(comparator_small_signal(corner, strobe=True), corner.vdd)
    tau_plus = small["node_c"] / small["track_g"]
    tau_minus = (small_run["t_50"] - small_run["t_5"]) / math.log(10)
    delay, tau_release = release(gm / small["node_c"], tau_plus, tau_minus,
                                 (SMALL_INPUT, 5e-3, small_run["t_5"] - small_run["t_edge"]),
                                 (CRITICAL_INPUT, 50e-3, decisions["plus"]["t_50"] - decisions["plus"]["t_edge"]),
                                 latch_gm / latch_cp)
    values = {
        "cmp_gm": gm,
        "cmp_cp": small["node_c"],
        "cmp_latch_gm": latch_gm,
        "cmp_latch_cp": latch_cp,
        "cmp_tau_plus": tau_plus,
        "cmp_tau_minus": tau_minus,
        "cmp_latch_delay": delay,
        "cmp_tau_release": tau_release,
        "cmp_tail": latch_cp * regeneration_slew(latched),
        "cmp_handoff": sum(handoffs) / 2,
        "cmp_sat": saturation,
        "cmp_edge_delay": decisions["plus"]["t_edge"] - decisions["plus"]["t_strobe"],
        "cmp_offset": -small["node_offset"] / gain,
    }
    values.update(node_limits(comparator_hits(corner), small["node_c"], corner.vdd))
    return values


def latch_state(run, vdd):
    """Input-pair gm and node capacitance with the strobe held high, from comparator_small_signal.

    The balanced point is unstable there, so the conductance must come out negative and the nodes
    must sit together, or the operating point has fallen to one side."""
    missing = [name for name in ("node_offset", "track_g", "node_c", "gain") if name not in run]
    if missing:
        raise SearchError(f"latch state run lacks {', '.join(missing)}")
    conductance, capacitance, gain = run["track_g"], run["node_c"], run["gain"]
    if not (conductance < 0 and capacitance > 0 and gain > 0):
        raise SearchError(f"latch state not regenerating: g {conductance:.3g}, c {capacitance:.3g}, gain {gain:.3g}")
    if abs(run["node_offset"]) > 0.01 * vdd:
        raise SearchError(f"latch state off balance by {run['node_offset'] * 1e3:.1f} mV")
    return -gain * conductance, capacitance


def crossing(rate, tau_plus, tau_minus, delay, tau_release, level, latch_rate=None):
    """Time from the phi1 edge at which |v(sp) - v(sn)| of the model reaches level, without a hit.

    rate is gm vin / cp and latch_rate the same with the latch state's gm and cp (rate if None). The
    node leaves the track phase at rate tau+, relaxes towards rate tau_release until the delay, and
    then grows at tau- (small-signal regeneration) under latch_rate."""
    if latch_rate is None:
        latch_rate = rate
    start = rate * tau_plus
    steady = rate * tau_release
    at_delay = steady + (start - steady) * math.exp(-delay / tau_release)
    if at_delay >= level:
        if start >= level:
            return 0.0
        return -tau_release * math.log((steady - level) / (steady - start))
    return delay + tau_minus * math.log((level + latch_rate * tau_minus) / (at_delay + latch_rate * tau_minus))


def release(gm_per_c, tau_plus, tau_minus, small, large, latch_gm_per_c=None):
    """Latch delay and release time constant that put the model's crossings where the core's are.

    small and large are (input, level, time from the phi1 edge) of the core's nodes. For each release
    time constant the delay is set by the small input's crossing, and the time constant is the one at
    which the large input crosses on time. The large input's crossing only depends on the time
    constant if it falls inside the release phase, so it must reach its level there. The latch phase
    runs at latch_gm_per_c (gm_per_c if None)."""
    if latch_gm_per_c is None:
        latch_gm_per_c = gm_per_c
    for vin, level, time in (small, large):
        if not (vin > 0 and level > 0 and time > 0):
            raise SearchError(f"crossing of {level * 1e3:.0f} mV at {vin * 1e3:.1f} mV not after the edge: {time:.4g} s")

    def delay_for(tau_release):
        vin, level, time = small
        low, high = 0.0, time
        if crossing(gm_per_c * vin, tau_plus, tau_minus, low, tau_release, level, latch_gm_per_c * vin) > time:
            raise SearchError(f"the core's nodes reach {level * 1e3:.0f} mV sooner than the model can")
        for _ in range(80):
            middle = (low + high) / 2
            if crossing(gm_per_c * vin, tau_plus, tau_minus, middle, tau_release, level, latch_gm_per_c * vin) < time:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def miss(log_tau):
        tau_release = math.exp(log_tau)
        vin, level, time = large
        return crossing(gm_per_c * vin, tau_plus, tau_minus, delay_for(tau_release), tau_release, level,
                        latch_gm_per_c * vin) - time

    low, high = math.log(0.1 * tau_plus), math.log(1000 * tau_plus)
    at_low = miss(low)
    if at_low * miss(high) > 0:
        raise SearchError("no release time constant puts both crossings of the core on time")
    # low only moves to a point of its own sign, so that sign holds throughout
    late_at_low = at_low > 0
    for _ in range(80):
        middle = (low + high) / 2
        if (miss(middle) > 0) == late_at_low:
            low = middle
        else:
            high = middle
    tau_release = math.exp((low + high) / 2)
    return delay_for(tau_release), tau_release


def saturation_voltage(runs, vdd):
    """Settled |v(sp) - v(sn)| after a decision, the mean of runs on both input signs.

    The swing must have stopped growing and lie between zero and the supply, or the run did not latch."""
    swings = []
    for values in runs:
        end, peak = values["swing_end"], values["swing_peak"]
        if not 0.1 * vdd < end <= vdd:
            raise SearchError(f"storage nodes settle {end:.3f} V apart, outside 0.1 vdd to vdd")
        if peak > 1.05 * end:
            raise SearchError(f"storage-node swing still moving: peak {peak:.3f} V, end {end:.3f} V")
        swings.append(end)
    if not swings:
        raise SearchError("no decision runs for the saturation voltage")
    return sum(swings) / len(swings)


def regeneration_slew(runs):
    """Mean slew of |v(sp) - v(sn)| from a quarter to three quarters of its settled swing."""
    slews = []
    for values in runs:
        rise = values["t_three_quarters"] - values["t_quarter"]
        if not (values["t_edge"] < values["t_quarter"] and rise > 0):
            raise SearchError(f"swing rises out of order: quarter at {values['t_quarter']:.4g} s,"
                              f" three quarters at {values['t_three_quarters']:.4g} s")
        slews.append(0.5 * values["swing_end"] / rise)
    if not slews:
        raise SearchError("no decision runs for the regeneration slew")
    return sum(slews) / len(slews)


def window_weight(frequency, tau_plus, tau_minus, handoff):
    """|W(f)|^2 of the decision's weighting: exp(t/tau+) while tracking, exp(-t/tau-) while latching."""
    omega = 2 * math.pi * frequency
    track = tau_plus / complex(1, -omega * tau_plus)
    latch = tau_minus * (1 - math.exp(-handoff / tau_minus) * complex(math.cos(omega * handoff),
                                                                      -math.sin(omega * handoff)))
    latch /= complex(1, omega * tau_minus)
    return abs(track + latch) ** 2


def window_noise(spectrum, tau_plus, tau_minus, handoff, low=NOISE_LOW, high=NOISE_HIGH):
    """Input-referred rms noise of a decision from (frequency, V/sqrt(Hz)) pairs of the track state."""
    points = sorted((f, d) for f, d in spectrum if low <= f <= high)
    if len(points) < 10:
        raise SearchError("noise spectrum has too few points in the band")
    if points[0][0] > low * 1.01 or points[-1][0] < high * 0.99:
        raise SearchError("noise spectrum does not cover the band")
    signal = tau_plus + tau_minus * (1 - math.exp(-handoff / tau_minus))
    total = 0.0
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        if not (math.isfinite(d1) and math.isfinite(d2)) or d1 < 0 or d2 < 0:
            raise SearchError(f"noise density not usable near {f1:.3g} Hz")
        y1 = d1 * d1 * window_weight(f1, tau_plus, tau_minus, handoff)
        y2 = d2 * d2 * window_weight(f2, tau_plus, tau_minus, handoff)
        total += (f2 - f1) * (y1 + y2) / 2
    return math.sqrt(total) / signal


def read_spectrum(path):
    pairs = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                pairs.append((float(fields[0]), float(fields[1])))
            except (ValueError, IndexError):
                raise SearchError(f"{path}: cannot read line {line.strip()}")
    if not pairs:
        raise SearchError(f"{path}: empty")
    return pairs


def noise(corner, values):
    """Input-referred comparator noise, integrated over its own track and latch windows.

    ngspice has no periodic noise analysis, so this is an estimate from .noise in the track state."""
    corner.require("noise")
    spectrum = os.path.join(corner.workdir, "preamp_noise.txt")
    lines = [
        "preamp noise, track state",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {corner.vdd}",
        "vref vref 0 {vref}",
        "xbias vdd 0 0 vdd vref icmp vcm bias",
        "xphase vdd 0 0 0 phi1 phi1b phi2 phi2b st stb sb sbb phase_gen",
        "xcore vdd 0 inp inn icmp phi1 phi1b phi2 phi2b outp outn comparator_core",
        f"vinp inp 0 dc {VCM} ac 1",
        f"vinn inn 0 dc {VCM}",
        f".ic v(xcore.qp)=0 v(xcore.qn)={corner.vdd}",
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"noise v(xcore.sp, xcore.sn) vinp dec 20 {NOISE_LOW} {NOISE_HIGH} 1",
        "setplot noise1",
        f"wrdata {spectrum} inoise_spectrum",
        "setplot noise2",
        "print all",
        # the bias resistors' noise reaches the differential output only through asymmetry,
        # so they are checked on the comparator reference instead
        f"noise v(icmp) vinp dec 10 {NOISE_LOW} 1e10 1",
        "print all",
        ".endc",
        ".end",
    ]
    path = os.path.join(corner.workdir, "preamp_noise.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=corner.workdir, capture_output=True, text=True)
    with open(os.path.join(corner.workdir, "preamp_noise.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SearchError(f"ngspice failed on the noise run: {result.stderr[-500:]}")
    check_noise_sources(result.stdout)
    rms = window_noise(read_spectrum(spectrum), values["cmp_tau_plus"], values["cmp_tau_minus"],
                       values["cmp_handoff"])
    return {"cmp_noise": rms}


def check_noise_sources(text):
    """Both the transistors and the rppd resistors must make noise, or the estimate means nothing."""
    totals = re.findall(r"^onoise_total_(\S.*?)\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    transistors = [float(v) for name, v in totals if "sg13_lv_" in name]
    resistors = [float(v) for name, v in totals if name.endswith("body thermal noise")]
    if not transistors or max(transistors) <= 0:
        raise SearchError("the transistors make no noise in .noise")
    if not resistors or max(resistors) <= 0:
        raise SearchError("the rppd resistors make no noise in .noise")


def dac(corner):
    """Capacitance of each group and of the rest of the top plate, with the top-plate switch off."""
    corner.require("dac")
    bottoms = " ".join(f"b{k}" for k in range(11))
    lines = [
        "dac capacitances",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {corner.vdd}",
        f"vtop top 0 dc {VCM} ac 0",
        f"vcm vcm 0 {VCM}",
        f"xdac vdd 0 top {bottoms} cdac",
        "xswitch vdd 0 top vcm 0 vdd sample_switch k=4 lp=0.5u",
    ]
    lines += [f"vb{k} b{k} 0 dc 0.45 ac 0" for k in range(11)]
    lines += [".control", "set num_threads=1"]
    for k in range(11):
        if k:
            lines.append(f"alter vb{k - 1} ac = 0")
        lines += [f"alter vb{k} ac = 1", "ac lin 1 1meg 1meg",
                  f"let c{k} = -imag(i(vtop)) / (2 * pi * 1e6)", f'echo "cap_group{k} = $&c{k}"']
    lines += ["alter vb10 ac = 0", "alter vtop ac = 1", "ac lin 1 1meg 1meg",
              "let total = imag(i(vtop)) / (2 * pi * 1e6)", 'echo "total = $&total"', ".endc", ".end"]
    names = [f"cap_group{k}" for k in range(11)]
    values = simulate(corner, "dac_caps", lines, names + ["total"])
    groups = {name: abs(values[name]) for name in names}
    rest = abs(values["total"]) - sum(groups.values())
    if rest <= 0 or min(groups.values()) <= 0:
        raise SearchError(f"dac capacitances not sensible: {values}")
    return dict(groups, cap_top=rest)


def tracking(corner):
    """Delay of the p side's sampled charge behind its input against the input level, at 500 kHz."""
    corner.require("tracking")
    low = " ".join(["low"] * 11)
    lines = [
        "sampling network delay",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {os.path.join(ROOT, 'benches', 'dac_side_fixture.spice')}",
        ".options method=gear reltol=1e-4 abstol=1e-11",
        f"vdd vdd 0 {corner.vdd}",
        "vrefsource vrefs 0 {vref}",
        "rref vrefs vref 50",
        f"vcmsource vcms 0 {VCM}",
        "rcm vcms vcm 200",
        "vtopsense vcm topswitch 0",
        "vinsource ins 0 dc 0 ac 1",
        "rin ins in 200",
        f"vsamp samp 0 {corner.vdd}",
        "vsampb sampb 0 0",
        "vlow low 0 0",
        f"xside vdd 0 in top top topswitch vref samp sampb samp sampb {low} dac_side",
        ".control",
        "set num_threads=1",
    ]
    names = []
    for k, level in enumerate(TRACK_LEVELS):
        lines += [f"alter vinsource dc = {level}", "ac lin 1 500k 500k",
                  "let omega = 2 * pi * real(frequency)",
                  f"let delay{k} = (-pi / 2 - ph(i(vtopsense))) / omega", f'echo "track_delay_{k} = $&delay{k}"']
        names.append(f"track_delay_{k}")
    lines += [".endc", ".end"]
    values = simulate(corner, "tracking", lines, names)

    # keep only the part that moves with the input: the rest includes the bench's vcm source and
    # only shifts the sampling instant
    delays = [values[f"track_delay_{k}"] for k in range(len(TRACK_LEVELS))]
    if not all(0 < delay < 100e-9 for delay in delays):
        raise SearchError(f"tracking delays not sensible: {delays}")
    result = {"track_points": len(TRACK_LEVELS)}
    for k, level in enumerate(TRACK_LEVELS):
        result[f"track_level_{k}"] = level
        result[f"track_delay_{k}"] = delays[k] - min(delays)
    return result


def wakeup(corner):
    """Comparator reference within 2% after pd falls, and again after cmp_en rises."""
    corner.require("wakeup")
    release, drop, rise, stop = 50e-9, 1.5e-6, 1.8e-6, 2.4e-6
    vdd = corner.vdd
    lines = fixture_lines(
        corner, "bias wake-up", VCM, VCM, "vstb stb_src 0 0",
        enable=f"ven en_src 0 pwl(0 {vdd} {drop} {vdd} {drop + 1e-10} 0 {rise} 0 {rise + 1e-10} {vdd})",
        pd=f"vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release + 1e-10} 0)")
    lines += [
        f".ic v(xfix.x1.qp)=0 v(xfix.x1.qn)={vdd}",
        ".control",
        "set num_threads=1",
        "save i(vicmp)",
        f"tran 1n {stop:.6e} 0 2n",
        f"meas tran on_final avg i(vicmp) from={drop - 50e-9:.6e} to={drop:.6e}",
        f"meas tran again_final avg i(vicmp) from={stop - 50e-9:.6e} to={stop:.6e}",
        "let on_error = abs(i(vicmp) / on_final - 1)",
        "let again_error = abs(i(vicmp) / again_final - 1)",
        f"meas tran t_on when on_error=0.02 cross=last from={release:.6e} to={drop - 60e-9:.6e}",
        f"meas tran t_again when again_error=0.02 cross=last from={rise:.6e} to={stop - 60e-9:.6e}",
        f"let wake = t_on - {release}",
        f"let settle = t_again - {rise}",
        'echo "wakeup = $&wake"',
        'echo "enable_settle = $&settle"',
        ".endc",
        ".end",
    ]
    return simulate(corner, "wakeup", lines, ["wakeup", "enable_settle"])


def cap_matching():
    """cap_cmim's matching coefficient as the kit states it: sigma 1% over sqrt(area in um2)."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models",
                        "capacitors_mod_mismatch.lib")
    with open(path) as handle:
        text = handle.read()
    body = re.search(r"\.subckt cap_cmim\b(.*?)\.ends", text, re.DOTALL | re.IGNORECASE)
    found = body and re.search(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body.group(1))
    if not found:
        raise SearchError(f"{path}: cap_cmim matching not found")
    return float(found.group(1))


def measure(corner, groups):
    values = {}
    if "comparator" in groups or "noise" in groups:
        values.update(comparator(corner))
    if "noise" in groups:
        values.update(noise(corner, values))
    if "dac" in groups:
        values.update(dac(corner))
        values["cap_mismatch"] = cap_matching()
        values["cap_unit_area"] = 1.14e-6 * 1.14e-6
    if "tracking" in groups:
        values.update(tracking(corner))
    if "wakeup" in groups:
        values.update(wakeup(corner))
    values["temperature"] = corner.temp + 273.15
    return values


def write_params(path, values, corner):
    mode = "fast" if corner.fast else "slow"
    with open(path, "w") as handle:
        handle.write(f"# generated by model/params.py (make model-params) from block runs at corner {corner.name}, {mode} mode\n")
        if "cmp_noise" in values:
            handle.write("# cmp_noise is an estimate from .noise in the track state, weighted by the decision's window\n")
        for name in sorted(values, key=order):
            value = values[name]
            handle.write(f"{name} {value}\n" if isinstance(value, int) else f"{name} {value:.6e}\n")


def order(name):
    match = re.match(r"(\D+?)_?(\d+)$", name)
    return (match.group(1), int(match.group(2))) if match else (name, -1)


def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2:
                raise SearchError(f"{path}: cannot read line {line.strip()}")
            try:
                values[fields[0]] = int(fields[1]) if fields[0] == "track_points" else float(fields[1])
            except ValueError:
                raise SearchError(f"{path}: not a number in {line.strip()}")
    return values


def write_defaults(params_path, svh_path):
    values = read_params(params_path)
    lines = [f"// generated by model/params.py from {os.path.relpath(params_path, ROOT)}"]
    for name in sorted(values, key=order):
        match = re.match(r"(cap_group|track_level|track_delay)_?(\d+)$", name)
        target = f"{match.group(1)}[{match.group(2)}]" if match else name
        lines.append(f"{target} = {values[name]};")
    with open(svh_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def figures(values):
    """The parameters in the units of a datasheet, as 'name = number'."""
    shown = []
    if "cmp_gm" in values:
        shown += [("gm_ms", values["cmp_gm"] * 1e3), ("cp_ff", values["cmp_cp"] * 1e15),
                  ("tau_plus_ps", values["cmp_tau_plus"] * 1e12), ("tau_minus_ps", values["cmp_tau_minus"] * 1e12),
                  ("latch_delay_ps", values["cmp_latch_delay"] * 1e12),
                  ("tau_release_ps", values["cmp_tau_release"] * 1e12),
                  ("regeneration_ua", values["cmp_tail"] * 1e6), ("handoff_ps", values["cmp_handoff"] * 1e12),
                  ("saturation_mv", values["cmp_sat"] * 1e3), ("edge_delay_ps", values["cmp_edge_delay"] * 1e12),
                  ("offset_mv", values["cmp_offset"] * 1e3)]
    if "cmp_latch_gm" in values:
        shown += [("latch_gm_ms", values["cmp_latch_gm"] * 1e3), ("latch_cp_ff", values["cmp_latch_cp"] * 1e15)]
    if "cmp_up_headroom" in values:
        shown += [("up_headroom_mv", values["cmp_up_headroom"] * 1e3),
                  ("up_current_ua", values["cmp_up_current"] * 1e6),
                  ("up_conductance_ms", values["cmp_up_conductance"] * 1e3),
                  ("down_peak_mv", values["cmp_down_peak"] * 1e3)]
    if "cmp_noise" in values:
        shown.append(("noise_estimate_uv", values["cmp_noise"] * 1e6))
    if "cap_top" in values:
        array = sum(values[f"cap_group{k}"] for k in range(11))
        attenuation = array / (array + values["cap_top"])
        shown += [("array_pf", array * 1e12), ("top_pf", values["cap_top"] * 1e12), ("attenuation", attenuation)]
        if "cmp_noise" in values:
            shown.append(("noise_input_estimate_uv", values["cmp_noise"] / attenuation * 1e6))
    if "track_points" in values:
        delays = [values[f"track_delay_{k}"] for k in range(values["track_points"])]
        shown.append(("track_delay_spread_ps", (max(delays) - min(delays)) * 1e12))
    if "wakeup" in values:
        shown += [("wakeup_ns", values["wakeup"] * 1e9), ("enable_settle_ns", values["enable_settle"] * 1e9)]
    return shown


def main():
    parser = argparse.ArgumentParser(description="model parameters from block runs at the run's corner")
    parser.add_argument("--out", help="parameter file to write")
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--defaults", nargs=2, metavar=("PARAMS", "SVH"),
                        help="write the model's built-in values from a parameter file, and run nothing")
    args = parser.parse_args()
    if args.defaults:
        write_defaults(*args.defaults)
        return
    groups = [g for g in args.groups.split(",") if g]
    unknown = [g for g in groups if g not in GROUPS]
    if unknown:
        raise SearchError(f"unknown groups {unknown}")
    corner = Corner()
    values = measure(corner, groups)
    if args.out:
        write_params(args.out, values, corner)
    for name, value in figures(values):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SearchError, OSError) as error:
        print(f"model parameters failed: {error}", file=sys.stderr)
        sys.exit(1)
