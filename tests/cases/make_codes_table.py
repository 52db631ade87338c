#!/usr/bin/env python3
"""Writes codes_two_conversions.txt, a wrdata-style table of two conversions for the measure tests."""

VDD = 1.2
STEP = 5e-9
# (sampling instant, valid edge, differential input, code the converter gives)
CONVERSIONS = [(0.3e-6, 1.2e-6, 0.3, 682), (1.3e-6, 2.2e-6, -0.3, 337)]


def row(t):
    sample = VDD if any(start - 0.3e-6 <= t < start for start, _, _, _ in CONVERSIONS) else 0.0
    valid = VDD if any(edge <= t < edge + 62.5e-9 for _, edge, _, _ in CONVERSIONS) else 0.0
    differential = CONVERSIONS[0][2] if t < 0.8e-6 else CONVERSIONS[1][2]
    code = 0
    for _, edge, _, given in CONVERSIONS:
        if t >= edge:
            code = given
    bits = [VDD if code >> bit & 1 else 0.0 for bit in range(10)]
    values = [valid, sample, 0.45 + differential / 2, 0.45 - differential / 2] + bits
    return " ".join(f"{t:.6e} {value:.6e}" for value in values)


if __name__ == "__main__":
    with open("codes_two_conversions.txt", "w") as out:
        for index in range(int(2.6e-6 / STEP)):
            out.write(row(index * STEP) + "\n")
