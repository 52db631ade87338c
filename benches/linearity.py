import numpy

CODES = 1024


class LinearityError(Exception):
    pass


def read_codes(path):
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if not text.isdigit() or int(text) >= CODES:
                raise LinearityError(f"{path}:{number}: not a code: {text!r}")
            codes.append(int(text))
    if not codes:
        raise LinearityError(f"{path}: no codes")
    return codes


def ramp_linearity(codes):
    """DNL and INL in LSB from the code histogram of a linear ramp that overdrives both ends.

    The end codes collect the overdrive, so they are left out; INL is the running sum of DNL
    with its end-point line removed."""
    counts = numpy.bincount(numpy.asarray(codes, dtype=int), minlength=CODES).astype(float)
    if counts.size != CODES:
        raise LinearityError("code above full scale")
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the ramp does not reach both ends of the range")
    inner = counts[1:-1]
    if inner.sum() < 4 * inner.size:
        raise LinearityError(f"{int(inner.sum())} hits are too few for {inner.size} codes")
    dnl = inner / inner.mean() - 1.0
    inl = numpy.concatenate(([0.0], numpy.cumsum(dnl)))
    inl -= numpy.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl
