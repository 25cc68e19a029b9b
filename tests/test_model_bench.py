import math
from pathlib import Path

import numpy
import pytest

import model_bench
from code_figures import parse_codes
from model_bench import BenchError

from test_post_converter import CASES

SPAN = 0.8
LSB = SPAN / 512


# values that a deck echoes

def test_values_once_each():
    text = "tau_track = 5.7e-10\nnoise: something else\nc_sample = 5.3e-12\n"
    assert model_bench.values(text, ["tau_track", "c_sample"], "deck") == {"tau_track": 5.7e-10, "c_sample": 5.3e-12}


@pytest.mark.parametrize("text", ["c_sample = 5.3e-12\n", "tau_track = 1e-9\ntau_track = 2e-9\n", "tau_track = $&tau\n",
                                  "tau_track = nan\n"])
def test_values_refuses_missing_twice_or_garbled(text):
    with pytest.raises(BenchError):
        model_bench.values(text, ["tau_track"], "deck")


# decks written with signoff's netlist

def test_expand_drops_provided_cells_and_inlines_the_rest(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text(".subckt core a b\n.ends core\n")
    (tmp_path / "cells" / "top.spice").write_text(".include core.spice\n.subckt top a\n.ends top\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include cells/top.spice\nv1 a 0 1\n.model x d_cosim sim_args=[\"$ROOT/a.vvp\"]\n.end\n")
    lines = model_bench.expand(deck, {"core"}, root=Path("/project"))
    assert ".subckt top a" in lines
    assert not any("core" in line for line in lines)
    assert '.model x d_cosim sim_args=["/project/a.vvp"]' in lines
    assert ".end" not in lines


def test_expand_drops_a_block_whose_outer_cell_is_provided_flat(tmp_path):
    (tmp_path / "block.spice").write_text(".subckt block a b\nX1 a\n+ b inner units=2\n.ends block\n"
                                          ".subckt inner a b units=1\nXM1 a b a a sky130_fd_pr__nfet_01v8 w=1\n.ends inner\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include block.spice\nxb 1 2 block\n")
    assert not any("subckt" in line for line in model_bench.expand(deck, {"block"}))
    assert not any("subckt" in line for line in model_bench.expand(deck, {"block", "inner"}))
    inlined = model_bench.expand(deck, {"other"})
    assert ".subckt block a b" in inlined and ".subckt inner a b units=1" in inlined
    with pytest.raises(BenchError):
        model_bench.expand(deck, {"inner"})


def test_expand_refuses_a_missing_or_mixed_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include absent.spice\n")
    with pytest.raises(BenchError):
        model_bench.expand(deck, set())
    (tmp_path / "mixed.spice").write_text(".subckt core a\n.ends\n.subckt other a\n.ends\n")
    deck.write_text("* title\n.include mixed.spice\n")
    with pytest.raises(BenchError):
        model_bench.expand(deck, {"core"})


def test_flat_probes_follow_an_extracted_block_only():
    lines = ["emirror m 0 xcore1.xcomparator.bias 0 1", "evbp p 0 x1.vbp 0 1", "v1 a 0 1.5"]
    extracted = ".subckt core a b\nX4 xcomparator_footaux xcomparator_bias VSS VSS nfet w=2\n.ends core\n"
    schematic = ".subckt core a b\nXcomparator a b bias comparator\n.ends core\n"
    assert model_bench.flat_probes(lines, extracted) == [
        "emirror m 0 xcore1.xcomparator_bias 0 1", "evbp p 0 x1.vbp 0 1", "v1 a 0 1.5"]
    assert model_bench.flat_probes(lines, schematic) == lines


# array

def array_readings(attenuation=0.95, errors=None, half_step=0.6e-3):
    errors = errors or {}
    found = {"tau_track": 0.6e-9, "c_sample": 5e-12, "top_zero": 1e-3, "top_full": 1e-3 - attenuation * 0.8,
             "top_calibrated": 1e-3 + attenuation * half_step}
    for bit in range(9):
        weight = LSB * 2 ** bit * (1 + errors.get(bit, 0))
        found[f"top_up{bit}"] = attenuation * weight
        found[f"top_dn{bit}"] = -attenuation * weight
    return found


def test_array_known_answers():
    found = model_bench.array_parameters(array_readings(errors={3: 0.02, 7: -0.01}), SPAN)
    assert found["attenuation"] == pytest.approx(0.95)
    assert found["weight3"] == pytest.approx(8 * LSB * 1.02)
    assert found["weight7"] == pytest.approx(128 * LSB * 0.99)
    assert found["weight8"] == pytest.approx(256 * LSB)
    assert found["half_step"] == pytest.approx(0.6e-3)


def test_array_keeps_the_half_step_sign():
    assert model_bench.array_parameters(array_readings(half_step=-0.6e-3), SPAN)["half_step"] == pytest.approx(-0.6e-3)


@pytest.mark.parametrize("readings", [array_readings(errors={4: -2.0}), array_readings(errors={0: 1.0}),
                                      array_readings(attenuation=-0.95), array_readings(attenuation=0.3)])
def test_array_refuses_a_swapped_or_wrong_bit(readings):
    with pytest.raises(BenchError):
        model_bench.array_parameters(readings, SPAN)


def balance_readings(attenuation=0.97, errors=None, half_step=0.6e-3, zero=1e-3):
    """Readings of the balance deck: each pair moved against a sample of its nominal weight."""
    errors = errors or {}
    found = {"tau_track": 0.6e-9, "c_sample": 5e-12, "top_zero": zero, "top_small": zero - attenuation * 0.02,
             "top_full": zero - attenuation * 0.8, "top_calibrated": zero + attenuation * half_step}
    for bit in range(9):
        nominal = LSB * 2 ** bit
        found[f"top_balance{bit}"] = zero + attenuation * nominal * errors.get(bit, 0)
    return found


def test_balance_known_answers():
    found = model_bench.balance_parameters(balance_readings(errors={8: -0.0005, 2: 0.01}), SPAN)
    assert found["attenuation"] == pytest.approx(0.97)
    assert found["weight8"] == pytest.approx(256 * LSB * 0.9995)
    assert found["weight2"] == pytest.approx(4 * LSB * 1.01)
    assert found["weight0"] == pytest.approx(LSB)
    assert found["half_step"] == pytest.approx(0.6e-3)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_balance_weight_error_keeps_its_sign(error):
    found = model_bench.balance_parameters(balance_readings(errors={5: error / 10}), SPAN)
    assert found["weight5"] / (32 * LSB) - 1 == pytest.approx(error / 10)


@pytest.mark.parametrize("readings", [balance_readings(errors={4: 0.5}), balance_readings(attenuation=-0.97),
                                      balance_readings(attenuation=0.3), dict(balance_readings(), tau_track=-1e-9)])
def test_balance_refuses_a_wrong_bit_or_attenuation(readings):
    with pytest.raises(BenchError):
        model_bench.balance_parameters(readings, SPAN)


# core

def test_offsets_from_taps_and_flips():
    codes = numpy.arange(64)
    taps = (codes - 31.5) * 1.2e-3
    flips = {0: taps[0] * 0.98 + 0.7e-3, 31: taps[31] * 0.98 + 0.4e-3, 63: taps[63] * 0.98 + 0.7e-3}
    found, gains = model_bench.offsets(codes, taps, flips)
    assert gains[0] == pytest.approx(0.98 - 0.3e-3 / (31 * 1.2e-3))
    assert gains[1] == pytest.approx(0.98 + 0.3e-3 / (32 * 1.2e-3))
    assert found["offset0"] == pytest.approx(flips[0])
    assert found["offset31"] == pytest.approx(flips[31])
    assert found["offset63"] == pytest.approx(flips[63])
    assert found["offset40"] == pytest.approx(flips[31] + gains[1] * 9 * 1.2e-3)
    assert found["offset10"] == pytest.approx(flips[0] + gains[0] * 10 * 1.2e-3)


def test_offsets_refuse_falling_taps_a_wrong_gain_or_a_missing_end():
    codes = numpy.arange(64)
    taps = (codes - 31.5) * 1.2e-3
    flips = {0: taps[0], 31: taps[31], 63: taps[63]}
    falling = taps.copy()
    falling[20] = falling[19]
    with pytest.raises(BenchError):
        model_bench.offsets(codes, falling, flips)
    with pytest.raises(BenchError):
        model_bench.offsets(codes, taps, {0: taps[0], 31: taps[31] + 5e-3, 63: taps[63]})
    with pytest.raises(BenchError):
        model_bench.offsets(codes, taps, {0: taps[0], 31: taps[31]})


def test_nearest_zero_either_side():
    offsets = {f"offset{code}": (code - 30.4) * 1e-3 for code in range(64)}
    assert model_bench.nearest_zero(offsets) == 30
    offsets = {f"offset{code}": (code - 30.6) * 1e-3 for code in range(64)}
    assert model_bench.nearest_zero(offsets) == 31


# noise

def test_noise_split():
    assert model_bench.noise_split(250.0, 150.0) == pytest.approx(200.0)
    assert model_bench.noise_split(150.0, 150.0) == 0
    with pytest.raises(BenchError):
        model_bench.noise_split(150.0, 250.0)
    with pytest.raises(BenchError):
        model_bench.noise_split(150.0, 0.0)


# transistor sweep

def test_sweep_codes_in_level_order():
    codes, trim = model_bench.sweep_codes((CASES / "model_sweep_ok.log").read_text(), True)
    assert codes == [77, 172, 329, 430, 570, 704, 843, 954]
    assert trim == 31


@pytest.mark.parametrize("case, overridden", [("model_sweep_missing.log", True), ("model_sweep_unfinished.log", True),
                                              ("model_sweep_ok.log", False), ("adc_ok.log", True)])
def test_sweep_codes_refuse_a_bad_run(case, overridden):
    with pytest.raises(BenchError):
        model_bench.sweep_codes((CASES / case).read_text(), overridden)


def test_sweep_levels_are_the_code_centres():
    levels = model_bench.sweep_levels()
    assert len(levels) == 8
    assert levels[0] == pytest.approx((78 - 511.5) * 1.6 / 1024)
    assert levels[-1] == pytest.approx((954 - 511.5) * 1.6 / 1024)


# parameter file

def complete():
    parameters = {"vrefp": 1.3, "vrefn": 0.5, "temperature_k": 300.15, "tau_track": 0.6e-9, "c_sample": 5e-12,
                  "attenuation": 0.97, "half_step": 0.6e-3, "noise_comparator": 190e-6, "noise_aux": 160e-6,
                  "t_bias": 30e-9}
    parameters.update({f"weight{bit}": LSB * 2 ** bit for bit in range(9)})
    parameters.update({f"offset{code}": (code - 31.5) * 1.17e-3 for code in range(64)})
    return parameters


def test_parameter_file_has_every_name_once(tmp_path):
    bench = {"corner": "tt", "vdd": 1.8, "temp": 27}
    model_bench.write_parameters(tmp_path / "p.txt", bench, complete())
    rows = [line.split() for line in (tmp_path / "p.txt").read_text().splitlines() if not line.startswith("#")]
    names = [row[0] for row in rows]
    assert len(names) == len(set(names)) == 3 + 3 + 9 + 64 + 4
    assert {row[0]: float(row[1]) for row in rows}["offset63"] == pytest.approx(31.5 * 1.17e-3)


@pytest.mark.parametrize("change", [{"noise_aux": None}, {"offset17": None}, {"t_bias": math.nan}])
def test_parameter_file_refuses_a_missing_value(tmp_path, change):
    parameters = complete()
    for name, value in change.items():
        if value is None:
            del parameters[name]
        else:
            parameters[name] = value
    with pytest.raises(BenchError):
        model_bench.write_parameters(tmp_path / "p.txt", {"corner": "tt", "vdd": 1.8, "temp": 27}, parameters)


def test_sweep_files_read_back(tmp_path):
    codes = [78, 173, 330, 430, 570, 705, 844, 955]
    model_bench.write_sweep(tmp_path, codes, 31, 31)
    assert parse_codes((tmp_path / "sweep_codes.txt").read_text()) == codes
    assert "trim 31 held" in (tmp_path / "sweep_codes.txt").read_text().splitlines()
    levels = [float(line) for line in (tmp_path / "sweep_levels.txt").read_text().splitlines()]
    assert levels == pytest.approx(model_bench.sweep_levels())


# compare-mode readings of the override

def flip_lines(firings, shifts_mv, held=31, centre_mv=0.2):
    """Flip lines whose offsets (the negated flip levels) move up by each shift from the held code."""
    lines = []
    for repeat, shift in enumerate(shifts_mv):
        lines.append(f"flip {firings} {repeat} {held} {-centre_mv * 1e-3:.9f}")
        lines.append(f"flip {firings} {repeat} {held - 1} {-(centre_mv - shift) * 1e-3:.9f}")
        lines.append(f"flip {firings} {repeat} {held + 1} {-(centre_mv + shift) * 1e-3:.9f}")
    return "\n".join(lines) + "\n"


def test_override_spread_known_answer():
    step = 1.0
    text = flip_lines(1, [0.4, 1.6, 1.0, 1.0]) + flip_lines(5, [0.9, 1.1, 1.0, 1.0])
    spread, needed = model_bench.override_spread(model_bench.parse_flips(text), 31, step * 1e-3)
    assert spread[1][0] == pytest.approx(1.0)
    assert spread[1][1] == pytest.approx(numpy.std([0.4, 0.4, 1.6, 1.6, 1.0, 1.0, 1.0, 1.0], ddof=1))
    assert spread[5][1] == pytest.approx(numpy.std([0.9, 0.9, 1.1, 1.1, 1.0, 1.0, 1.0, 1.0], ddof=1))
    assert needed == 5


@pytest.mark.parametrize("first, second", [(3, 9), (9, 3)])
def test_override_spread_takes_the_least_count_that_holds(first, second):
    text = flip_lines(first, [0.95, 1.05] * 3) + flip_lines(second, [0.97, 1.03] * 3)
    _, needed = model_bench.override_spread(model_bench.parse_flips(text), 31, 1e-3)
    assert needed == 3


def test_override_spread_sign_and_none_that_holds():
    # a step that moves the offset down reads as a negative shift and holds no window
    text = flip_lines(1, [-1.0, -1.1, -0.9])
    spread, needed = model_bench.override_spread(model_bench.parse_flips(text), 31, 1e-3)
    assert spread[1][0] == pytest.approx(-1.0)
    assert needed is None


@pytest.mark.parametrize("text", ["", "flip 1 0 31\n", "flip 1 0 31 x\n", "flip 1 0 31 0.1\nflip 1 0 31 0.2\n",
                                  "flip 1 0 31 nan\n"])
def test_parse_flips_refuses_garbled_or_repeated(text):
    with pytest.raises(BenchError):
        model_bench.parse_flips(text)


def test_override_spread_refuses_a_missing_code():
    text = flip_lines(1, [1.0, 1.0]).replace("flip 1 1 32", "flip 1 1 33")
    with pytest.raises(BenchError):
        model_bench.override_spread(model_bench.parse_flips(text), 31, 1e-3)
