import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from linearity import LinearityError, ramp_linearity, read_codes

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def quantize(levels, transitions):
    return numpy.searchsorted(transitions, levels, side="right")


def ramp(points=16 * 1024):
    return numpy.linspace(-2.0, 1026.0, points)


def test_ideal_ramp_is_flat():
    dnl, inl = ramp_linearity(quantize(ramp(), numpy.arange(1, 1024) - 0.5))
    assert numpy.abs(dnl).max() < 0.07
    assert numpy.abs(inl).max() < 0.07


def test_one_wide_code():
    transitions = numpy.arange(1, 1024) - 0.5
    transitions[600:] += 0.5
    dnl, inl = ramp_linearity(quantize(ramp(64 * 1024), transitions))
    # code 600 is half an LSB wide, the others shrink to share the same range
    assert dnl[599] == pytest.approx(0.5, abs=0.05)
    assert numpy.argmax(dnl) == 599
    assert inl.max() == pytest.approx(0.5 * (1 - 600 / 1022), abs=0.03)


def test_bow_has_known_peak_and_sign():
    codes = numpy.arange(1, 1024) - 0.5
    bow = 2.0 * (1 - ((codes - 511.5) / 511.5) ** 2)
    dnl, inl = ramp_linearity(quantize(ramp(64 * 1024), codes + bow))
    # INL follows the transitions, up in mid-range
    assert inl.max() == pytest.approx(2.0, abs=0.1)
    assert inl.min() > -0.1
    assert abs(numpy.argmax(inl) - 511) < 20


def test_missing_code_reads_minus_one():
    transitions = numpy.arange(1, 1024) - 0.5
    transitions[300] = transitions[301]
    dnl, _ = ramp_linearity(quantize(ramp(64 * 1024), transitions))
    assert dnl[300] == pytest.approx(-1.0, abs=0.01)
    assert dnl[299] == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("codes", [
    [],
    numpy.full(20000, 512),
    quantize(numpy.linspace(10, 1000, 20000), numpy.arange(1, 1024) - 0.5),
    quantize(ramp(2000), numpy.arange(1, 1024) - 0.5),
])
def test_bad_ramps_fail(codes):
    with pytest.raises(LinearityError):
        ramp_linearity(codes)


def test_garbled_codes_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("511\n512\nx13\n")
    with pytest.raises(LinearityError):
        read_codes(str(path))
    path.write_text("511\n1024\n")
    with pytest.raises(LinearityError):
        read_codes(str(path))
    with pytest.raises(FileNotFoundError):
        read_codes(str(tmp_path / "none.txt"))
