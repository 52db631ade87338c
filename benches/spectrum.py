import math

import numpy

# 4-term Blackman-Harris, so a coherent tone fills exactly its bin and three on each side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 3
DC_BINS = LOBE + 1


class SpectrumError(Exception):
    pass


def window(length):
    n = numpy.arange(length)
    phase = 2 * math.pi * n / length
    terms = [(-1) ** k * a * numpy.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS)]
    return numpy.sum(terms, axis=0)


def analyse(samples, cycles):
    """SNDR, SFDR and ENOB of a sine of exactly `cycles` periods in the record.

    The tone's power is the sum over its bin and three on each side; DC and its lobe are left out,
    every other bin up to Nyquist counts as noise and distortion."""
    values = numpy.asarray(samples, dtype=float)
    length = values.size
    if values.ndim != 1 or length < 64:
        raise SpectrumError(f"need a record of at least 64 samples, got {values.shape}")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError("record holds nan or inf")
    if not (isinstance(cycles, int) and DC_BINS + LOBE < cycles < length // 2 - LOBE):
        raise SpectrumError(f"tone bin {cycles} is not an integer clear of DC and Nyquist")
    if math.gcd(cycles, length) != 1:
        raise SpectrumError(f"{cycles} cycles in {length} samples repeat the same codes")

    spectrum = numpy.fft.rfft((values - values.mean()) * window(length))
    power = numpy.abs(spectrum) ** 2
    power[:DC_BINS] = 0.0

    tone = slice(cycles - LOBE, cycles + LOBE + 1)
    signal = power[tone].sum()
    rest = power.copy()
    rest[tone] = 0.0
    noise = rest.sum()
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no tone or no noise in the record")

    # largest spur anywhere, each summed over its own lobe
    spur = numpy.convolve(rest, numpy.ones(2 * LOBE + 1), mode="same").max()

    sndr = 10 * math.log10(signal / noise)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob": (sndr - 1.76) / 6.02,
    }
