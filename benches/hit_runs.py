import os
import subprocess

from search import SearchError, find_window, guided_window, hit_pwl, read_figures

VCM = 0.75
LEAD = 3.5e-9


class HitRuns:
    """One decision of the comparator fixture per ngspice run, with at most one hit on a core node."""

    def __init__(self, title, environ=os.environ, root=None):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.workdir = environ["SIGNOFF_DIR"]
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SearchError(f"{missing} is not set; run through the sign-off command")
        self.fast = float(environ.get("SIGNOFF_FAST", "1")) > 0.5
        self.title = title
        self.fixture = os.path.join(root or os.getcwd(), "benches", "comparator_fixture.spice")
        self.runs = 0

        # slow mode raises cmp_en 312.5 ns before the strobe, as the logic does
        self.t_strobe = LEAD if self.fast else 312.5e-9 + LEAD
        self.t_enable = 0.0 if self.fast else LEAD

    def deck(self, vin, hit, t_stop):
        """vin is v(inp) - v(inn); hit is None or (node, polarity, time, charge)."""
        vdd = self.vdd
        enable = f"ven en_src 0 pwl(0 0 {self.t_enable} 0 {self.t_enable + 100e-12} {vdd})" if not self.fast \
            else f"ven en_src 0 {vdd}"
        lines = [
            self.title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.fixture}",
            f"vdd vdd 0 {vdd}",
            "vref vref_src 0 {vref}",
            "vpd pd_src 0 0",
            enable,
            f"vstb stb_src 0 pwl(0 0 {self.t_strobe} 0 {self.t_strobe + 100e-12} {vdd})",
            "vsmp smp_src 0 0",
            f"vinp inp_src 0 {VCM + vin / 2}",
            f"vinn inn_src 0 {VCM - vin / 2}",
            "xfix vdd vdd vdd 0 vref_src pd_src en_src stb_src smp_src inp_src inn_src icmp icmp outp outn"
            " comparator_fixture",
        ]
        if hit is not None:
            node, polarity, t_hit, charge = hit
            points = " ".join(f"{t:.6e} {i:.6e}" for t, i in hit_pwl(t_hit, charge))
            # nmos drains pull the node down, pmos drains pull it up
            ends = f"xfix.x1.{node} 0" if polarity == "down" else f"vdd xfix.x1.{node}"
            lines.append(f"ihit {ends} pwl({points})")

        # the sr latch starts on the opposite decision, so a hit that stops the write counts
        high, low = ("qn", "qp") if vin > 0 else ("qp", "qn")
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

    def simulate(self, vin, hit, t_stop):
        self.runs += 1
        path = os.path.join(self.workdir, "hit.sp")
        with open(path, "w") as handle:
            handle.write(self.deck(vin, hit, t_stop))
        result = subprocess.run(["ngspice", "-b", path], cwd=self.workdir, capture_output=True, text=True)
        if result.returncode != 0:
            raise SearchError(f"ngspice failed on {hit}: {result.stderr[-500:]}")
        return read_figures(result.stdout, ["t_edge", "t_phi2", "t_end", "q_p", "q_n", "done"])

    def decision(self, values, strict=True):
        difference = values["q_p"] - values["q_n"]
        if abs(difference) < 0.5 * self.vdd:
            # a hit right at a window edge can leave the sr latch undecided; that is not
            # the right decision, so it counts as an upset
            if strict:
                raise SearchError(f"sr latch not resolved: qp {values['q_p']:.3f} qn {values['q_n']:.3f}")
            return 0
        return 1 if difference > 0 else -1

    def reference(self, vin):
        """Clock times of a decision without a hit, which must be the right one."""
        values = self.simulate(vin, None, self.t_strobe + 12e-9)
        if self.decision(values) != (1 if vin > 0 else -1):
            raise SearchError(f"wrong decision without a hit at {vin * 1e3:+.1f} mV")
        return Clocks(values["t_edge"], values["t_phi2"], values["t_end"])

    def window(self, vin, node, polarity, charge, clocks, candidates, guess=None, resolution=5e-12):
        """Hit times that flip the decision, or None; the search fails at its bracket.

        guess (early, late) starts each edge's search there, and candidates are the fallback."""
        sign = 1 if vin > 0 else -1
        low = clocks.edge - 3e-9
        high = clocks.phi2_fall + 1e-9
        t_stop = high + 1.5e-9

        def flips(t_hit):
            return self.decision(self.simulate(vin, (node, polarity, t_hit, charge), t_stop), strict=False) != sign

        if guess is None:
            return find_window(flips, candidates, low, high, resolution=resolution)
        return guided_window(flips, guess, candidates, low, high, resolution=resolution)


class Clocks:
    def __init__(self, edge, phi2_rise, phi2_fall):
        self.edge = edge
        self.phi2_rise = phi2_rise
        self.phi2_fall = phi2_fall
