import math
from pathlib import Path

import numpy
import pytest

import post_bias
from measure import MeasureError


def write(folder, released, ramped, time, tail_released=None, tail_ramped=None):
    tail_released = released if tail_released is None else tail_released
    tail_ramped = ramped if tail_ramped is None else tail_ramped
    lines = ["time released ramped tail_released tail_ramped v(vdd2)"]
    lines += [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e} {d:.9e} 1.8"
              for t, a, b, c, d in zip(time, released, ramped, tail_released, tail_ramped)]
    (folder / "bias_startup.txt").write_text("\n".join(lines) + "\n")


def exponential(time, start, tau, final):
    return numpy.where(time < start, 0.0, final * (1 - numpy.exp(-(time - start) / tau)))


def figures(folder, name):
    return [float(line.split(" = ")[1]) for line in post_bias.startup(folder) if line.split(" = ")[0] == name]


def test_known_start_up_times(tmp_path):
    time = numpy.linspace(0, 14e-6, 14001)
    write(tmp_path, -exponential(time, 2e-6, 50e-9, 5e-6), -exponential(time, 10e-6, 200e-9, 5e-6), time,
          -exponential(time, 2e-6, 100e-9, 5e-6), -exponential(time, 10e-6, 150e-9, 5e-6))
    lines = dict(line.split(" = ") for line in post_bias.startup(tmp_path) if line.startswith("released"))
    assert figures(tmp_path, "startup_us") == [pytest.approx(0.05 * math.log(50), rel=0.02),
                                               pytest.approx(0.2 * math.log(50), rel=0.02)]
    assert figures(tmp_path, "tail_startup_us") == [pytest.approx(0.1 * math.log(50), rel=0.02),
                                                    pytest.approx(0.15 * math.log(50), rel=0.02)]
    assert float(lines["released_ua"]) == pytest.approx(5.0, rel=1e-3)


def test_the_tails_are_read_from_their_own_columns(tmp_path):
    time = numpy.linspace(0, 14e-6, 14001)
    fast, slow = exponential(time, 2e-6, 50e-9, 5e-6), exponential(time, 2e-6, 200e-9, 5e-6)
    ramp = exponential(time, 10e-6, 50e-9, 5e-6)
    write(tmp_path, fast, ramp, time, slow, ramp)
    assert figures(tmp_path, "startup_us")[0] < figures(tmp_path, "tail_startup_us")[0]
    write(tmp_path, slow, ramp, time, fast, ramp)
    assert figures(tmp_path, "startup_us")[0] > figures(tmp_path, "tail_startup_us")[0]


def test_a_bias_that_never_starts_fails(tmp_path):
    time = numpy.linspace(0, 14e-6, 1401)
    write(tmp_path, exponential(time, 2e-6, 50e-9, 5e-6), numpy.full(1401, 1e-9), time)
    with pytest.raises(MeasureError):
        post_bias.startup(tmp_path)


def test_tails_that_never_start_fail(tmp_path):
    time = numpy.linspace(0, 14e-6, 1401)
    started = exponential(time, 2e-6, 50e-9, 5e-6)
    write(tmp_path, started, started, time, numpy.full(1401, 1e-9), started)
    with pytest.raises(MeasureError):
        post_bias.startup(tmp_path)


def test_a_table_without_the_tails_fails(tmp_path):
    time = numpy.linspace(0, 14e-6, 1401)
    started = exponential(time, 2e-6, 50e-9, 5e-6)
    lines = ["time released ramped v(vdd2)"] + [f"{t:.9e} {a:.9e} {a:.9e} 1.8" for t, a in zip(time, started)]
    (tmp_path / "bias_startup.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post_bias.startup(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_bias.startup(tmp_path)


ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches/bias.sp").read_text()
SCHEMATIC = (ROOT / "cells/bias.spice").read_text()


def test_the_benchs_copies_match_the_schematic():
    post_bias.check_copies(DECK, SCHEMATIC)


@pytest.mark.parametrize("old, new", [
    # twice the width of M2
    ("xm2copy vbp_copy vbloop_copy rs_copy 0 sky130_fd_pr__nfet_01v8 w=2 ", "xm2copy vbp_copy vbloop_copy rs_copy 0 sky130_fd_pr__nfet_01v8 w=4 "),
    # drain and source exchanged
    ("xm2copy vbp_copy vbloop_copy rs_copy 0", "xm2copy rs_copy vbloop_copy vbp_copy 0"),
    # the kick device's gate on VBN rather than SENSE
    ("xmstcopy vbp_copy sense_copy", "xmstcopy vbp_copy vbloop_copy"),
    # M1's copy on the output diode's VBN rather than the loop's node
    ("evbloop vbloop_copy 0 x1.vbloop 0 1", "evbloop vbloop_copy 0 vbn1 0 1"),
    # a copy that follows the other instance
    ("evbp vbp_copy 0 x1.vbp 0 1", "evbp vbp_copy 0 x2.vbp 0 1"),
    # a copy at twice the voltage
    ("ers rs_copy 0 x1.rs 0 1", "ers rs_copy 0 x1.rs 0 2"),
    ("esense sense_copy 0 x1.sense 0 1", "esense sense_copy 0 x1.sense 0 one"),
    # a low-Vt copy of a regular-Vt device, and a missing copy
    ("xmsencopy sense_copy vbloop_copy sup_copy vdd1 sky130_fd_pr__pfet_01v8 ", "xmsencopy sense_copy vbloop_copy sup_copy vdd1 sky130_fd_pr__pfet_01v8_lvt "),
    ("xm1copy ", "xm1other "),
])
def test_a_copy_unlike_its_original_fails(old, new):
    assert old in DECK
    with pytest.raises(MeasureError):
        post_bias.check_copies(DECK.replace(old, new), SCHEMATIC)


def test_a_resized_schematic_fails_the_copies():
    old = "XM1 VBLOOP VBLOOP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2"
    assert old in SCHEMATIC
    with pytest.raises(MeasureError):
        post_bias.check_copies(DECK, SCHEMATIC.replace(old, old.replace("l=2", "l=1")))
    with pytest.raises(MeasureError):
        post_bias.check_copies(DECK, SCHEMATIC.replace(".subckt bias", ".subckt other"))


def test_a_run_without_its_deck_fails(tmp_path, monkeypatch):
    time = numpy.linspace(0, 14e-6, 14001)
    write(tmp_path, -exponential(time, 2e-6, 50e-9, 5e-6), -exponential(time, 10e-6, 200e-9, 5e-6), time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_bias.main() == 1
    (tmp_path / "run.sp").write_text(DECK)
    assert post_bias.main() == 0
