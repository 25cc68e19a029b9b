import math

import numpy
import pytest

from measure import LSB_VOLTS, MeasureError, figure, read_table, settle_time, sweep_inl, worst


def write_table(path, text):
    path.write_text(text)
    return path


def test_read_table_by_name(tmp_path):
    path = write_table(tmp_path / "t.txt", "time a b\n0 1 2\n1 3 4\n2 5 6\n")
    table = read_table(path, ["time", "b"])
    assert list(table["b"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["", "time a\n0 1\n", "time a\n0 1\n1 x\n2 3\n", "time a\n0 1 2\n1 2 3\n2 3 4\n",
                                  "time a\n0 1\n1 nan\n2 3\n"])
def test_read_table_refuses_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write_table(tmp_path / "t.txt", text), ["time", "a"])


def test_read_table_refuses_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["time"])
    with pytest.raises(MeasureError):
        read_table(write_table(tmp_path / "t.txt", "time a\n0 1\n1 2\n2 3\n"), ["time", "b"])


def test_settle_time_of_an_exponential():
    time = numpy.linspace(0, 2e-6, 20001)
    tau, start = 100e-9, 0.5e-6
    values = numpy.where(time < start, 0.0, 5e-6 * (1 - numpy.exp(-(time - start) / tau)))
    found = settle_time(time, values, start, 0.02)
    assert found == pytest.approx(tau * math.log(1 / 0.02), rel=0.01)


def test_settle_time_sees_an_overshoot_from_above():
    time = numpy.linspace(0, 1e-6, 1001)
    values = numpy.where(time < 0.3e-6, 2.0, 1.0)
    assert settle_time(time, values, 0.0, 0.02) == pytest.approx(0.3e-6, abs=2e-9)


def test_settle_time_refuses_dead_or_unsettled():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(time, numpy.zeros(101), 0.0, 0.02)
    with pytest.raises(MeasureError):
        settle_time(time, numpy.where(time < 1e-6, 1.0, 2.0), 0.0, 0.02)
    with pytest.raises(MeasureError):
        settle_time(time, numpy.ones(101), 2e-6, 0.02)


def line(levels, gain=1.0, offset=512.0):
    return [gain * level / LSB_VOLTS + offset for level in levels]


def test_sweep_inl_of_a_known_bow():
    levels = [-0.6, -0.2, 0.2, 0.6]
    codes = [code + error for code, error in zip(line(levels), [1, -1, -1, 1])]
    inl, gain = sweep_inl(levels, codes)
    assert inl == pytest.approx(1.0)
    assert gain == pytest.approx(1.0, abs=1e-3)


def test_sweep_inl_same_in_either_order():
    levels = [-0.6, -0.2, 0.2, 0.6]
    codes = [code + error for code, error in zip(line(levels), [0, 2.5, 0, 0])]
    forward = sweep_inl(levels, codes)[0]
    backward = sweep_inl(levels[::-1], codes[::-1])[0]
    assert forward == pytest.approx(backward)
    assert forward > 1.5


@pytest.mark.parametrize("gain", [0.5, 2.0, 0.85, 1.15])
def test_sweep_refuses_a_wrong_slope(gain):
    levels = [-0.6, -0.2, 0.2, 0.6]
    with pytest.raises(MeasureError):
        sweep_inl(levels, line(levels, gain))


def test_sweep_refuses_codes_that_do_not_rise():
    levels = [-0.6, -0.2, 0.2, 0.6]
    codes = line(levels)
    codes[1], codes[2] = codes[2], codes[1]
    with pytest.raises(MeasureError):
        sweep_inl(levels, codes)
    with pytest.raises(MeasureError):
        sweep_inl(levels, [512] * 4)


def test_worst_in_both_orders():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert worst([0.5, 0.25]) == worst([0.25, 0.5]) == 0.5
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


def test_figure_line():
    assert figure("wake_us", 4.8125) == "wake_us = 4.8125"
    with pytest.raises(MeasureError):
        figure("wake_us", float("nan"))
    with pytest.raises(MeasureError):
        figure("Wake us", 1.0)
