"""Waveform and code measurements shared by the benches' post scripts."""

import math
import re
from pathlib import Path

import numpy

LSB_VOLTS = 1.6 / 1024


class MeasureError(Exception):
    """The input was missing or garbled, or the circuit did not do its job."""


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by the names asked for."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header = [word.lower() for word in lines[0]]
    try:
        data = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name} (it has {header})")
        columns[name] = data[:, header.index(name.lower())]
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return columns


def settle_time(time, values, start, tolerance):
    """Time after start at which values enter, and stay within, tolerance (relative) of their final value.

    The final value must hold for the last 5% of the record after start, or nothing settled."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a waveform needs matching time and value arrays")
    if start >= time[-1]:
        raise MeasureError("the waveform ends before the start of the measurement")
    final = values[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so nothing settled")
    outside = numpy.nonzero((time >= start) & (numpy.abs(values - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    settled = time[outside[-1] + 1] if outside[-1] + 1 < len(time) else math.inf
    if settled > time[-1] - 0.05 * (time[-1] - start):
        raise MeasureError("the waveform never settled within the record")
    return settled - start


def parse_records(text, tag):
    """Lines 'REC tag word word ...' that the bench's tester prints, as lists of words."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "REC" and words[1] == tag:
            found.append(words[2:])
    return found


def best_fit(levels, codes):
    """Least-squares line of codes against input levels: slope in codes per volt, intercept in codes."""
    levels = numpy.asarray(levels, dtype=float)
    codes = numpy.asarray(codes, dtype=float)
    if len(levels) != len(codes) or len(levels) < 2:
        raise MeasureError("a fit needs two or more levels with a code each")
    slope, intercept = numpy.polyfit(levels, codes, 1)
    return slope, intercept


def sweep_inl(levels, codes, slope_band=(0.9, 1.1)):
    """Largest distance of a code from the best-fit line, in LSB.

    The run fails when the codes do not rise with the input or the fitted slope lies
    outside the band of nominal, so a dead converter cannot pass on linearity."""
    order = numpy.argsort(levels)
    ordered = numpy.asarray(codes, dtype=float)[order]
    if numpy.any(numpy.diff(ordered) <= 0):
        raise MeasureError(f"codes do not rise with the input: {list(ordered)}")
    slope, intercept = best_fit(levels, codes)
    nominal = 1 / LSB_VOLTS
    if not slope_band[0] <= slope / nominal <= slope_band[1]:
        raise MeasureError(f"fitted slope is {slope / nominal:.3f} of nominal")
    residual = numpy.asarray(codes, dtype=float) - (slope * numpy.asarray(levels, dtype=float) + intercept)
    return float(numpy.max(numpy.abs(residual))), slope / nominal


def worst(values, key=abs):
    """The value of largest magnitude (or largest key), whatever its position."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError(f"no finite values to pick a worst from: {values}")
    return max(values, key=key)


def figure(name, value):
    """A figure line for signoff: 'name = number'."""
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
        raise MeasureError(f"bad figure name {name!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return f"{name} = {value:.6g}"
