import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from spectrum import SpectrumError, analyse

LENGTH = 4096
CYCLES = 2039
AMPLITUDE = 0.85


def tone(cycles=CYCLES, noise=0.0, seed=7, amplitude=AMPLITUDE):
    n = numpy.arange(LENGTH)
    values = amplitude * numpy.sin(2 * math.pi * cycles * n / LENGTH + 0.3)
    return values + numpy.random.default_rng(seed).normal(0.0, noise, LENGTH) if noise else values


def expected_sndr(noise, amplitude=AMPLITUDE):
    return 10 * math.log10(amplitude ** 2 / 2 / noise ** 2)


@pytest.mark.parametrize("noise", [1e-3, 3e-4])
def test_known_sndr(noise):
    result = analyse(tone(noise=noise), CYCLES)
    assert result["sndr_db"] == pytest.approx(expected_sndr(noise), abs=0.3)
    assert result["enob"] == pytest.approx((expected_sndr(noise) - 1.76) / 6.02, abs=0.05)


def test_tone_fills_exactly_its_lobe():
    # a clean coherent tone leaves nothing outside its seven bins; one bin off leaves a -36 dB remnant
    assert analyse(tone() + 1e-9 * tone(cycles=11), CYCLES)["sndr_db"] > 150


def test_tone_between_bins_needs_the_window():
    n = numpy.arange(LENGTH)
    values = AMPLITUDE * numpy.sin(2 * math.pi * (CYCLES + 0.3) * n / LENGTH)
    values += numpy.random.default_rng(3).normal(0.0, 1e-3, LENGTH)
    assert analyse(values, CYCLES)["sndr_db"] == pytest.approx(expected_sndr(1e-3), abs=1.0)


def test_third_harmonic_sets_sfdr():
    n = numpy.arange(LENGTH)
    values = tone(noise=1e-5) + AMPLITUDE * 10 ** (-70 / 20) * numpy.sin(2 * math.pi * 3 * CYCLES * n / LENGTH)
    result = analyse(values, CYCLES)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.3)
    assert result["sndr_db"] == pytest.approx(70.0, abs=0.5)


def test_codes_of_an_ideal_10_bit_quantizer():
    # 6.02 N + 1.76 dB for a full-scale sine, less the 0.5 dB of back-off
    codes = numpy.round(tone(amplitude=511.5 * 10 ** (-0.5 / 20)) + 511.5)
    assert analyse(codes, CYCLES)["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


@pytest.mark.parametrize("record, cycles", [
    ([], CYCLES),
    (numpy.zeros(32), 7),
    (numpy.full(LENGTH, numpy.nan), CYCLES),
    (tone(), 2040),
    (tone(), 2.5),
    (tone(), 2),
    (tone(), LENGTH // 2),
    (numpy.zeros(LENGTH), CYCLES),
])
def test_bad_records_fail(record, cycles):
    with pytest.raises(SpectrumError):
        analyse(record, cycles)
