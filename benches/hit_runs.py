import os
import subprocess

from search import SearchError, find_window, guided_window, hit_pwl, read_figures

VCM = 0.75
LEAD = 3.5e-9


class HitRuns:
    """One decision of the comparator fixture per ngspice run, with at most one hit on a core node."""

    def __init__(self, title, environ=os.environ, root=None, max_step=1e-9):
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
        self.max_step = max_step
        self.runs = 0

        # slow mode raises cmp_en 312.5 ns before the strobe, as the logic does
        self.t_strobe = LEAD if self.fast else 312.5e-9 + LEAD
        self.t_enable = 0.0 if self.fast else LEAD

    def deck(self, vin, hit, t_stop):
        """vin is v(inp) - v(inn); hit is None or (node, polarity, time, charge)."""
        lines = self.circuit(vin)
        if hit is not None:
            node, polarity, t_hit, charge = hit
            points = " ".join(f"{t:.6e} {i:.6e}" for t, i in hit_pwl(t_hit, charge))
            lines.append(f"ihit {source_ends(node, polarity)} pwl({points})")
        lines += self.settings(vin)
        lines += [".control", "set num_threads=1"] + self.commands(t_stop) + ['echo "done = 1"', ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def circuit(self, vin):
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
        return lines

    def settings(self, vin):
        # the sr latch starts on the opposite decision, so a hit that stops the write counts
        high, low = ("qn", "qp") if vin > 0 else ("qp", "qn")
        return [f".ic v(xfix.x1.{high})={self.vdd} v(xfix.x1.{low})=0", ".options method=gear reltol=1e-4"]

    def commands(self, t_stop):
        half = self.vdd / 2
        return [
            "save xfix.phi1b xfix.phi2 xfix.x1.qp xfix.x1.qn",
            f"tran 20p {t_stop:.6e} 0 {self.max_step * 1e9:g}n",
            f"meas tran t_edge when v(xfix.phi1b)={half} rise=1",
            f"meas tran t_phi2 when v(xfix.phi2)={half} rise=1",
            f"meas tran t_end when v(xfix.phi2)={half} fall=1",
            f"meas tran q_p find v(xfix.x1.qp) at={t_stop - 10e-12:.6e}",
            f"meas tran q_n find v(xfix.x1.qn) at={t_stop - 10e-12:.6e}",
        ]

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

    @staticmethod
    def bracket(clocks):
        """Earliest and latest hit times that a window search runs."""
        return clocks.edge - 3e-9, clocks.phi2_fall + 1e-9

    def window(self, vin, node, polarity, charge, clocks, candidates, guess=None, resolution=5e-12):
        """Hit times that flip the decision, or None; the search fails at its bracket.

        guess (early, late) starts each edge's search there, and candidates are the fallback."""
        sign = 1 if vin > 0 else -1
        low, high = self.bracket(clocks)
        t_stop = high + 1.5e-9

        def flips(t_hit):
            return self.decision(self.simulate(vin, (node, polarity, t_hit, charge), t_stop), strict=False) != sign

        if guess is None:
            return find_window(flips, candidates, low, high, resolution=resolution)
        return guided_window(flips, guess, candidates, low, high, resolution=resolution)


class HitSession(HitRuns):
    """As HitRuns, but one ngspice process per input reads the netlist once and reruns the transient
    with the hit source altered, which saves the parse of every run."""

    def __init__(self, title, hits, environ=os.environ, root=None, max_step=1e-9):
        super().__init__(title, environ, root, max_step)
        self.hits = list(hits)
        self.process = None
        self.level = None

    def start(self, vin):
        self.close()
        lines = self.circuit(vin)
        # one idle source per node and polarity, so the circuit's topology never changes
        lines += [f"{source_name(node, polarity)} {source_ends(node, polarity)} pwl(0 0 1 0)"
                  for node, polarity in self.hits]
        lines += self.settings(vin) + [".end"]
        path = os.path.join(self.workdir, "hit_session.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.log = open(os.path.join(self.workdir, "hit_session.log"), "a")
        self.process = subprocess.Popen(["ngspice", "-p", path], cwd=self.workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.level = vin
        self.send(["set num_threads=1"])

    def send(self, commands):
        """Runs commands and returns their output up to a marker echoed after them."""
        marker = f"end_of_commands = {self.runs}"
        self.process.stdin.write("\n".join(commands + [f'echo "{marker}"']) + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SearchError(f"ngspice session ended: {''.join(output[-20:])}")
            self.log.write(line)
            if line.strip() == marker:
                return "".join(output)
            output.append(line)

    def simulate(self, vin, hit, t_stop):
        if hit is not None and (hit[0], hit[1]) not in self.hits:
            raise SearchError(f"no hit source on {hit[0]} {hit[1]} in this session")
        if self.process is None or vin != self.level:
            self.start(vin)
        self.runs += 1
        commands = []
        if hit is not None:
            node, polarity, t_hit, charge = hit
            points = " ".join(f"{t:.6e} {i:.6e}" for t, i in hit_pwl(t_hit, charge))
            commands.append(f"alter @{source_name(node, polarity)}[pwl] = [ {points} ]")
        commands += self.commands(t_stop) + ['echo "done = 1"', "destroy all"]
        if hit is not None:
            commands.append(f"alter @{source_name(node, polarity)}[pwl] = [ 0 0 1 0 ]")
        output = self.send(commands)
        try:
            return read_figures(output, ["t_edge", "t_phi2", "t_end", "q_p", "q_n", "done"])
        except SearchError as error:
            raise SearchError(f"session run {self.runs} on {hit}: {error}")

    def close(self):
        if self.process is not None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
            self.log.close()
            self.process = None


def source_name(node, polarity):
    return f"ihit_{node}_{polarity}"


def source_ends(node, polarity):
    # nmos drains pull the node down, pmos drains pull it up
    return f"xfix.x1.{node} 0" if polarity == "down" else f"vdd xfix.x1.{node}"


class Clocks:
    def __init__(self, edge, phi2_rise, phi2_fall):
        self.edge = edge
        self.phi2_rise = phi2_rise
        self.phi2_fall = phi2_fall
