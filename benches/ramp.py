import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from linearity import LinearityError, ramp_linearity, read_codes
from sndr import FULL_SCALE, BenchError, convert

# 32 hits a code on average, and 2% overdrive so that both end codes fill
LENGTH = 32768
OVERDRIVE = 1.02


def main():
    parser = argparse.ArgumentParser(description="DNL and INL of the real-number model from a slow ramp")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--seed", type=int, default=1, help="seed of the capacitor mismatch and kT/C draws")
    parser.add_argument("--out", required=True, help="folder for the codes")
    args = parser.parse_args()

    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    codes_path = convert(out, os.path.abspath(args.params), True, args.seed,
                         [f"+length={LENGTH}", "+ramp", f"+amplitude={FULL_SCALE * OVERDRIVE:.6f}"])
    codes = read_codes(codes_path)
    if len(codes) != LENGTH:
        raise BenchError(f"{codes_path}: {len(codes)} codes, expected {LENGTH}")
    dnl, inl = ramp_linearity(codes)
    print(f"codes: {codes_path}")
    print(f"dnl_max_lsb = {abs(dnl).max():.3f}")
    print(f"inl_max_lsb = {abs(inl).max():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LinearityError, OSError) as error:
        print(f"ramp failed: {error}", file=sys.stderr)
        sys.exit(1)
