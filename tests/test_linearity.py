"""Linearity known answers."""

import numpy as np
import pytest

from frolt import linearity, spectrum
from frolt.measure import MeasureError

POINTS = 2 ** 17
CYCLES = spectrum.coherent_cycles(POINTS, 20e6, 2e6)
EDGES = np.arange(1.0, 512.0)


def sine_codes(edges=EDGES, overdrive=25.0, centre=256.0, points=POINTS):
    """Codes 0 to 511 of a coherent sine given in LSB, against transitions 1 to 511."""
    x = centre + spectrum.sine(points, CYCLES, 256.0 + overdrive)
    return np.searchsorted(edges, x, side="right")


def moved(*shifts):
    """Transitions with (transition, shift in LSB) pairs applied."""
    edges = EDGES.copy()
    for transition, shift in shifts:
        edges[transition - 1] += shift
    return edges


def at(values, result, code):
    return values[result.codes == code][0]


# Known answers

def test_ideal_quantiser():
    print("ideal 9-bit quantiser, 2^17 samples")
    result = linearity.sine_histogram(sine_codes())
    assert np.array_equal(result.codes, np.arange(1, 511))
    assert np.max(np.abs(result.dnl)) < 0.02
    assert np.max(np.abs(result.inl)) < 0.02
    assert result.missing == ()


def test_sine_offset_drops_out():
    print("the same quantiser with the sine 10 LSB above centre")
    centred = linearity.sine_histogram(sine_codes(moved((301, 0.5))))
    shifted = linearity.sine_histogram(sine_codes(moved((301, 0.5)), centre=266.0))
    assert shifted.dnl == pytest.approx(centred.dnl, abs=0.03)


def test_code_widened_upwards():
    print("code 300 widened by 0.5 LSB at its upper transition")
    result = linearity.sine_histogram(sine_codes(moved((301, 0.5))))
    assert at(result.dnl, result, 300) == pytest.approx(0.5, abs=0.02)
    assert at(result.dnl, result, 301) == pytest.approx(-0.5, abs=0.02)
    assert at(result.inl, result, 301) == pytest.approx(0.5, abs=0.02)
    assert at(result.inl, result, 302) == pytest.approx(0.0, abs=0.02)
    others = ~np.isin(result.codes, [300, 301])
    assert np.max(np.abs(result.dnl[others])) < 0.02


def test_code_widened_both_ways():
    print("code 300 widened by 0.25 LSB at each transition")
    result = linearity.sine_histogram(sine_codes(moved((300, -0.25), (301, 0.25))))
    assert at(result.dnl, result, 299) == pytest.approx(-0.25, abs=0.02)
    assert at(result.dnl, result, 300) == pytest.approx(0.5, abs=0.02)
    assert at(result.dnl, result, 301) == pytest.approx(-0.25, abs=0.02)
    assert at(result.inl, result, 300) == pytest.approx(-0.25, abs=0.02)
    assert at(result.inl, result, 301) == pytest.approx(0.25, abs=0.02)


def test_missing_code():
    print("code 200 missing, code 199 twice as wide")
    result = linearity.sine_histogram(sine_codes(moved((200, 1.0))))
    assert result.missing == (200,)
    assert at(result.dnl, result, 200) == -1.0
    assert at(result.dnl, result, 199) == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("wide, wider, narrow, narrower, expected", [
    (100, 0.3, 400, 0.5, -0.5),
    (400, 0.3, 100, 0.5, -0.5),
    (100, 0.5, 400, 0.3, 0.5),
    (400, 0.5, 100, 0.3, 0.5),
])
def test_worst_dnl_keeps_its_sign(wide, wider, narrow, narrower, expected):
    print(f"code {wide} {wider} LSB wide, code {narrow} {narrower} LSB narrow")
    widened = ((wide, -wider / 2), (wide + 1, wider / 2))
    narrowed = ((narrow, narrower / 2), (narrow + 1, -narrower / 2))
    edges = moved(*widened, *narrowed)
    result = linearity.sine_histogram(sine_codes(edges))
    assert result.dnl_worst == pytest.approx(expected, abs=0.02)
    assert at(result.dnl, result, wide) == pytest.approx(wider, abs=0.02)
    assert at(result.dnl, result, narrow) == pytest.approx(-narrower, abs=0.02)


@pytest.mark.parametrize("high, low", [(100, 400), (400, 100)])
def test_worst_inl_keeps_its_sign(high, low):
    print(f"transition {high} 0.4 LSB high, transition {low} 0.2 LSB low")
    result = linearity.sine_histogram(sine_codes(moved((high, 0.4), (low, -0.2))))
    assert result.inl_worst == pytest.approx(0.4, abs=0.02)
    assert at(result.inl, result, low) == pytest.approx(-0.2, abs=0.02)
    result = linearity.sine_histogram(sine_codes(moved((high, -0.4), (low, 0.2))))
    assert result.inl_worst == pytest.approx(-0.4, abs=0.02)


# Bad records

def test_too_few_samples_raise():
    print("4096 samples, 16384 needed")
    with pytest.raises(MeasureError, match="samples"):
        linearity.sine_histogram(sine_codes(points=4096))


@pytest.mark.parametrize("centre", [256.0 + 30, 256.0 - 30])
def test_sine_short_of_an_end_raises(centre):
    print(f"sine centred at {centre:g} LSB misses an end code")
    with pytest.raises(MeasureError, match="end codes"):
        linearity.sine_histogram(sine_codes(centre=centre))


@pytest.mark.parametrize("case", ["empty", "nan", "negative", "beyond", "fraction", "matrix", "text"])
def test_bad_codes_raise(case):
    print(f"codes: {case}")
    codes = sine_codes().astype(float)
    records = {
        "empty": [],
        "nan": np.where(np.arange(POINTS) == 10, np.nan, codes),
        "negative": np.where(np.arange(POINTS) == 10, -1, codes),
        "beyond": np.where(np.arange(POINTS) == 10, 512, codes),
        "fraction": np.where(np.arange(POINTS) == 10, 100.5, codes),
        "matrix": codes.reshape(2, -1),
        "text": ["1"] * 100 + ["x"],
    }
    with pytest.raises(MeasureError):
        linearity.sine_histogram(records[case])
