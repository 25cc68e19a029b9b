import math

import numpy
import pytest

import post_bias
from measure import MeasureError


def write(folder, released, ramped, time):
    lines = ["time released ramped v(vdd2)"] + [f"{t:.9e} {a:.9e} {b:.9e} 1.8" for t, a, b in zip(time, released, ramped)]
    (folder / "bias_startup.txt").write_text("\n".join(lines) + "\n")


def exponential(time, start, tau, final):
    return numpy.where(time < start, 0.0, final * (1 - numpy.exp(-(time - start) / tau)))


def test_known_start_up_times(tmp_path):
    time = numpy.linspace(0, 14e-6, 14001)
    write(tmp_path, -exponential(time, 2e-6, 50e-9, 5e-6), -exponential(time, 10e-6, 200e-9, 5e-6), time)
    lines = dict(line.split(" = ") for line in post_bias.startup(tmp_path) if line.startswith("released"))
    figures = [float(line.split(" = ")[1]) for line in post_bias.startup(tmp_path) if line.startswith("startup_us")]
    assert figures == [pytest.approx(0.05 * math.log(50), rel=0.02), pytest.approx(0.2 * math.log(50), rel=0.02)]
    assert float(lines["released_ua"]) == pytest.approx(5.0, rel=1e-3)


def test_a_bias_that_never_starts_fails(tmp_path):
    time = numpy.linspace(0, 14e-6, 1401)
    write(tmp_path, exponential(time, 2e-6, 50e-9, 5e-6), numpy.full(1401, 1e-9), time)
    with pytest.raises(MeasureError):
        post_bias.startup(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_bias.startup(tmp_path)
