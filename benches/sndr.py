import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from linearity import LinearityError, read_codes
from spectrum import SpectrumError, analyse

# 2039 is prime, so every code of the record is a new phase of the sine, near fs/2
LENGTH = 4096
CYCLES = 2039
BACKOFF_DB = 0.5
FULL_SCALE = 0.9
SOURCES = ["rtl/sar_logic.sv", "model/sar_comparator_model.sv", "model/sar_adc_model.sv", "benches/model_tb.sv"]


class BenchError(Exception):
    pass


def run(command, what, cwd=None):
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    if result.returncode != 0:
        raise BenchError(f"{what} failed: {(result.stdout + result.stderr)[-800:]}")
    return result.stdout


def convert(workdir, params, fast, seed, extra):
    """Runs the model on one record and returns the path of its codes."""
    binary = os.path.join(workdir, "model_tb.vvp")
    run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", "model_tb", "-o", binary]
        + [os.path.join(ROOT, source) for source in SOURCES], "model compile")
    codes = os.path.join(workdir, f"codes_fast_{int(fast)}.txt")
    arguments = ["vvp", "-n", binary, f"+codes={codes}", f"+fast={int(fast)}", f"+seed={seed}"] + extra
    if params:
        arguments.append(f"+model_params={params}")
    run(arguments, "model run", cwd=workdir)
    return codes


def sine(workdir, params, fast, seed):
    amplitude = FULL_SCALE * 10 ** (-BACKOFF_DB / 20)
    codes = convert(workdir, params, fast, seed,
                    [f"+length={LENGTH}", f"+cycles={CYCLES}", f"+amplitude={amplitude:.6f}"])
    values = read_codes(codes)
    if len(values) != LENGTH:
        raise BenchError(f"{codes}: {len(values)} codes, expected {LENGTH}")
    return analyse(values, CYCLES)


def main():
    parser = argparse.ArgumentParser(description="SNDR of the real-number model for a near-Nyquist sine")
    parser.add_argument("--params", help="parameter file; without it the block runs of this corner make one")
    args = parser.parse_args()

    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    fast = float(os.environ.get("SIGNOFF_FAST", "1")) > 0.5
    seed = int(os.environ.get("SIGNOFF_SEED") or "1")
    params = args.params
    if params is None:
        params = os.path.join(workdir, "model.params")
        print(run([sys.executable, os.path.join(ROOT, "model", "params.py"), "--out", params],
                  "parameter runs", cwd=ROOT), end="")

    result = sine(workdir, params, fast, seed)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"enob = {result['enob']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpectrumError, LinearityError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
