import numpy
import pytest

from measure import MeasureError
from post_core import flip_points, trim_step

CODES = numpy.arange(64)
STEP = 1.18e-3


def taps(step=STEP, offset=-0.037):
    return offset + step * CODES


def test_known_step_and_gain():
    found, gain = trim_step(CODES, taps(), -0.035, -0.035 + 63 * STEP * 1.05)
    assert gain == pytest.approx(1.05)
    assert found == pytest.approx(1.05 * STEP * 1e3)


def test_largest_step_is_taken():
    values = taps()
    values[40:] += 0.4e-3
    found, _ = trim_step(CODES, values, values[0], values[-1])
    assert found == pytest.approx((STEP + 0.4e-3) * 1e3)


@pytest.mark.parametrize("flips", [(0.037, -0.037), (-0.037, 0.037 + 2 * 0.074), (-0.0185, 0.0185)])
def test_refuses_a_gain_out_of_band(flips):
    with pytest.raises(MeasureError):
        trim_step(CODES, taps(), *flips)


def test_refuses_taps_that_fall():
    values = taps()
    values[31] = values[32] + 1e-4
    with pytest.raises(MeasureError):
        trim_step(CODES, values, values[0], values[-1])


def test_refuses_missing_codes():
    with pytest.raises(MeasureError):
        trim_step(CODES[:-1], taps()[:-1], -0.037, 0.037)


def test_reads_the_flip_points():
    log = "Doing analysis\nflip_mv_code0 = -3.650000e+01\nflip_mv_code63 = 3.700000e+01\n"
    assert flip_points(log) == pytest.approx((-0.0365, 0.037))


@pytest.mark.parametrize("log", ["", "flip_mv_code0 = -36.5\n", "flip_mv_code0 = -36.5\nflip_mv_code63 = nan\n",
                                 "flip_mv_code0 = -36.5\nflip_mv_code63 = x\n",
                                 "flip_mv_code0 = -36.5\nflip_mv_code63 = 37\nflip_mv_code63 = 38\n"])
def test_refuses_missing_or_garbled_flip_points(log):
    with pytest.raises(MeasureError):
        flip_points(log)
