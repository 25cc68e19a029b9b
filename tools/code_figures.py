"""Figures from converter codes: error against another run, SNDR of a coherent sine, INL and DNL of a ramp."""

import math
import re

import numpy

from measure import MeasureError

BITS = 10
LEAST_SINE_SAMPLES = 1024
LEAST_HITS_PER_CODE = 4


def parse_codes(text, tag="code"):
    """Codes from lines 'code <index> <code>', in index order. The indices must run 0, 1, 2 ... once each."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3 or not re.fullmatch(r"\d+", words[1]) or not re.fullmatch(r"-?\d+", words[2]):
            raise MeasureError(f"garbled code line: {line.strip()!r}")
        index = int(words[1])
        if index in found:
            raise MeasureError(f"index {index} appears twice")
        found[index] = int(words[2])
    if not found:
        raise MeasureError(f"no '{tag}' lines")
    if sorted(found) != list(range(len(found))):
        raise MeasureError(f"indices are not 0 to {len(found) - 1}: {sorted(set(range(max(found) + 1)) - set(found))} missing")
    return [found[index] for index in range(len(found))]


def checked(codes, bits=BITS):
    """Codes as integers within the converter's range, or a MeasureError."""
    codes = list(codes)
    if not codes:
        raise MeasureError("no codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)) or not 0 <= code < 2 ** bits:
            raise MeasureError(f"{code!r} is not a {bits}-bit code")
    return numpy.asarray(codes, dtype=int)


def max_error_lsb(reference, compared, bits=BITS):
    """Largest code difference between two runs of the same levels, in LSB."""
    reference, compared = checked(reference, bits), checked(compared, bits)
    if len(reference) != len(compared):
        raise MeasureError(f"{len(reference)} codes against {len(compared)}")
    return int(numpy.max(numpy.abs(compared - reference)))


def sndr_db(codes, cycles=None, bits=BITS):
    """SNDR of a coherently sampled sine: the signal bin against every other bin but DC.

    With cycles given, the largest bin must be that one."""
    codes = checked(codes, bits)
    if len(codes) < LEAST_SINE_SAMPLES:
        raise MeasureError(f"{len(codes)} samples, fewer than {LEAST_SINE_SAMPLES}")
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0
    if len(codes) % 2 == 0:
        power[-1] /= 2
    signal = int(numpy.argmax(power))
    if power[signal] == 0:
        raise MeasureError("the codes do not move")
    if cycles is not None and signal != cycles:
        raise MeasureError(f"the largest bin is {signal}, not the sine's {cycles}")
    rest = power.sum() - power[signal]
    if rest <= 0:
        raise MeasureError("no noise at all, which a quantiser cannot give")
    return 10 * math.log10(power[signal] / rest)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    return float(values[numpy.argmax(numpy.abs(values))])


def ramp_linearity(codes, bits=BITS):
    """(DNL, INL, missing codes) of a slow ramp over the whole range, by the code histogram.

    DNL and INL are the worst values with their sign, in LSB. The end codes only bound the ramp,
    and INL is taken at the transitions against the line through the first and last."""
    codes = checked(codes, bits)
    top = 2 ** bits - 1
    hits = numpy.bincount(codes, minlength=top + 1)
    if hits[0] == 0 or hits[top] == 0:
        raise MeasureError("the ramp does not reach both end codes")
    inner = hits[1:top]
    mean = inner.sum() / len(inner)
    if mean < LEAST_HITS_PER_CODE:
        raise MeasureError(f"{mean:.1f} samples a code, fewer than {LEAST_HITS_PER_CODE}")
    dnl = inner / mean - 1
    inl = numpy.concatenate(([0.0], numpy.cumsum(dnl)))
    missing = [int(code) for code in numpy.nonzero(inner == 0)[0] + 1]
    return worst(dnl), worst(inl), missing
