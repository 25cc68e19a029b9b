import math

import numpy
import pytest

from code_figures import max_error_lsb, parse_codes, ramp_linearity, sndr_db
from measure import MeasureError

from test_post_converter import CASES


def ideal_sine(samples=4096, cycles=2039, bits=10, amplitude=None, noise_lsb=0.0, seed=1):
    full = 2 ** (bits - 1)
    amplitude = full if amplitude is None else amplitude
    phase = 2 * math.pi * cycles * numpy.arange(samples) / samples
    level = full + amplitude * numpy.sin(phase) + numpy.random.default_rng(seed).normal(0, noise_lsb, samples)
    return [int(code) for code in numpy.clip(numpy.floor(level), 0, 2 ** bits - 1)]


def ramp(per_code=8, bits=10):
    top = 2 ** bits
    levels = numpy.linspace(-1, top + 1, (top + 2) * per_code, endpoint=False)
    return [int(code) for code in numpy.clip(numpy.floor(levels), 0, top - 1)]


# codes of a run

def test_parse_codes_in_index_order():
    assert parse_codes((CASES / "model_codes_ok.txt").read_text()) == [77, 172, 329, 430, 570, 704, 843, 954]
    assert parse_codes("code 1 5\ncode 0 9\n") == [9, 5]


@pytest.mark.parametrize("case", ["model_codes_garbled.txt", "model_codes_gap.txt", "model_codes_twice.txt"])
def test_parse_codes_refuses_a_bad_run(case):
    with pytest.raises(MeasureError):
        parse_codes((CASES / case).read_text())


def test_parse_codes_refuses_an_empty_run():
    with pytest.raises(MeasureError):
        parse_codes("no codes were printed\n")


# error against the transistors

def test_max_error_either_sign_and_order():
    transistor = [77, 172, 329, 430]
    assert max_error_lsb(transistor, [79, 171, 329, 430]) == 2
    assert max_error_lsb(transistor, [78, 170, 329, 430]) == 2
    assert max_error_lsb(transistor, [74, 173, 329, 430]) == 3
    assert max_error_lsb(transistor, [77, 172, 329, 430]) == 0


@pytest.mark.parametrize("compared", [[77, 172, 329], [], [77, 172, 329, 1024], [77, 172, 329, -1], [77, 172, 329, 430.5]])
def test_max_error_refuses_bad_lists(compared):
    with pytest.raises(MeasureError):
        max_error_lsb([77, 172, 329, 430], compared)


# SNDR of a coherent sine

def test_sndr_of_an_ideal_quantiser():
    assert sndr_db(ideal_sine(), cycles=2039) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert sndr_db(ideal_sine(bits=9), cycles=2039, bits=9) == pytest.approx(6.02 * 9 + 1.76, abs=0.3)


def test_sndr_with_known_noise():
    amplitude, noise = 400, 2.0
    expected = 10 * math.log10(amplitude ** 2 / 2 / (noise ** 2 + 1 / 12))
    assert sndr_db(ideal_sine(amplitude=amplitude, noise_lsb=noise), cycles=2039) == pytest.approx(expected, abs=0.3)


def test_sndr_of_half_amplitude_is_six_db_lower():
    full = sndr_db(ideal_sine(amplitude=500, noise_lsb=2.0))
    half = sndr_db(ideal_sine(amplitude=250, noise_lsb=2.0))
    assert full - half == pytest.approx(6.02, abs=0.3)


@pytest.mark.parametrize("codes", [ideal_sine(samples=1000, cycles=499), [512] * 4096, ideal_sine()[:-1] + [1024],
                                   ideal_sine()[:-1] + [17.5]])
def test_sndr_refuses_bad_records(codes):
    with pytest.raises(MeasureError):
        sndr_db(codes)


def test_sndr_refuses_the_wrong_bin():
    with pytest.raises(MeasureError):
        sndr_db(ideal_sine(cycles=2039), cycles=2037)


# INL and DNL of a ramp

def test_ramp_of_an_ideal_quantiser():
    dnl, inl, missing = ramp_linearity(ramp())
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)
    assert missing == []


def test_ramp_with_a_missing_code():
    codes = [301 if code == 300 else code for code in ramp()]
    dnl, inl, missing = ramp_linearity(codes)
    assert missing == [300]
    assert dnl == pytest.approx(-1, abs=0.01)
    assert inl == pytest.approx(-1, abs=0.01)


@pytest.mark.parametrize("wide, narrow", [(100, 700), (700, 100)])
def test_ramp_picks_the_worse_of_a_wide_and_a_narrow_code(wide, narrow):
    codes = ramp()
    # four samples of code wide+1 read wide, and four of code narrow read narrow+1
    codes = [wide if code == wide + 1 and index % 8 < 4 else code for index, code in enumerate(codes)]
    counts = {}
    changed = []
    for code in codes:
        counts[code] = counts.get(code, 0) + 1
        changed.append(narrow + 1 if code == narrow and counts[code] <= 6 else code)
    dnl, inl, _ = ramp_linearity(changed)
    assert dnl == pytest.approx(-0.75, abs=0.01)
    assert abs(inl) == pytest.approx(0.75, abs=0.01)


@pytest.mark.parametrize("codes", [ramp()[24:], ramp()[:-24], ramp(per_code=2), [], ramp()[:-1] + [2000]])
def test_ramp_refuses_a_partial_or_garbled_ramp(codes):
    with pytest.raises(MeasureError):
        ramp_linearity(codes)
