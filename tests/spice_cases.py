import pathlib
import re
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def control_block(bench):
    text = bench.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not match:
        raise RuntimeError(f"no .control block in {bench}")
    return match.group(0)


def run_case(bench, name):
    """Figures and log of a case circuit from tests/cases run under a bench's own .control block."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "case.sp"
        deck.write_text((CASES / name).read_text() + control_block(bench) + ".end\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, output
