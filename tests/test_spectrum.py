"""Spectrum known answers."""

import math

import numpy as np
import pytest

from frolt import spectrum
from frolt.measure import MeasureError

POINTS = 4096
RATE = 20e6
CYCLES = 409
LSB = 0.8 / 512


def tone(amplitude=0.3, cycles=CYCLES, points=POINTS):
    return spectrum.sine(points, cycles, amplitude)


def noise(sigma, seed=1, points=POINTS):
    return np.random.default_rng(seed).normal(0.0, sigma, points)


def spur(amplitude, index, points=POINTS):
    return amplitude * np.cos(2 * np.pi * index * np.arange(points) / points + 0.3)


# Coherent tone

def test_coherent_tone_at_2_mhz():
    print("4096 points at 20 MS/s near 2 MHz")
    cycles = spectrum.coherent_cycles(POINTS, RATE, 2e6)
    assert cycles == 409
    assert spectrum.tone_frequency(cycles, POINTS, RATE) == pytest.approx(1.99707e6, abs=1.0)


@pytest.mark.parametrize("points, cycles, expected", [(4096, 410, 409), (4000, 405, 403), (4096, 1365, 1363)])
def test_coherent_cycles_skip_unusable_counts(points, cycles, expected):
    print(f"{points} points, {cycles} cycles asked for, {expected} expected")
    assert spectrum.coherent_cycles(points, RATE, cycles * RATE / points) == expected


@pytest.mark.parametrize("points, frequency", [(4096, 0.0), (4096, 10e6), (4096, 12e6), (32, 2e6)])
def test_bad_tone_request_raises(points, frequency):
    print(f"{points} points at {frequency / 1e6:g} MHz")
    with pytest.raises(ValueError):
        spectrum.coherent_cycles(points, RATE, frequency)


@pytest.mark.parametrize("level, amplitude", [(0.0, 0.4), (-1.0, 0.3565004), (-20 * math.log10(2), 0.2)])
def test_dbfs_amplitude_against_0v8_peak_to_peak(level, amplitude):
    print(f"{level:.2f} dBFS is {amplitude} V peak")
    assert spectrum.dbfs_amplitude(level) == pytest.approx(amplitude, abs=1e-6)


# Known answers

@pytest.mark.parametrize("sigma", [1e-3, 10e-3])
def test_snr_of_a_tone_in_white_noise(sigma):
    expected = 10 * math.log10(0.3 ** 2 / 2 / sigma ** 2)
    print(f"0.3 V tone in {sigma * 1e3:g} mV rms of white noise, SNR {expected:.2f} dB")
    result = spectrum.analyse(tone() + noise(sigma))
    assert result.bin == CYCLES
    assert result.amplitude == pytest.approx(0.3, rel=2 * sigma)
    assert result.snr_db == pytest.approx(expected, abs=0.1)
    assert result.sndr_db == pytest.approx(expected, abs=0.1)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02)


def test_dc_is_excluded():
    print("a tone at VCM reads the same as one about zero")
    about_zero = spectrum.analyse(tone() + noise(1e-3))
    about_vcm = spectrum.analyse(0.75 + tone() + noise(1e-3))
    assert about_vcm.sndr_db == pytest.approx(about_zero.sndr_db, abs=1e-6)
    assert about_vcm.amplitude == pytest.approx(about_zero.amplitude, rel=1e-9)


def test_one_harmonic():
    print("third harmonic 60 dB below a 0.3 V tone")
    result = spectrum.analyse(tone() + tone(0.3e-3, 3 * CYCLES) + noise(10e-6))
    assert result.spur_bin == 3 * CYCLES
    assert result.sfdr_db == pytest.approx(60.0, abs=0.02)
    assert result.thd_db == pytest.approx(-60.0, abs=0.02)
    assert result.snr_db == pytest.approx(10 * math.log10(0.045 / 1e-10), abs=0.2)


def test_harmonic_folds_about_nyquist():
    print("seventh harmonic at bin 2863 folds to bin 1233")
    result = spectrum.analyse(tone() + tone(0.3 * 10 ** (-70 / 20), 7 * CYCLES) + noise(10e-6))
    assert 1233 in result.harmonic_bins
    assert result.spur_bin == 1233
    assert result.sfdr_db == pytest.approx(70.0, abs=0.05)
    assert result.thd_db == pytest.approx(-70.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.15e-3), (0.15e-3, 0.3e-3)])
def test_larger_spur_sets_sfdr(first, second):
    print(f"spurs of {first * 1e3:g} mV at bin 1000 and {second * 1e3:g} mV at bin 1500")
    result = spectrum.analyse(tone() + spur(first, 1000) + spur(second, 1500) + noise(10e-6))
    assert result.spur_bin == (1000 if first > second else 1500)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.02)
    assert result.thd_db < -90
    assert result.sndr_db == pytest.approx(-10 * math.log10(1e-6 + 0.25e-6), abs=0.05)


def test_ideal_9_bit_quantiser():
    expected = 6.02 * 9 + 1.76 - 1
    print(f"ideal 9-bit quantiser of a -1 dBFS tone, about {expected:.2f} dB")
    amplitude = spectrum.dbfs_amplitude(-1.0)
    codes = np.clip(np.floor((tone(amplitude) + 0.4) / LSB), 0, 511)
    result = spectrum.analyse(codes * LSB)
    assert result.sndr_db == pytest.approx(expected, abs=0.25)
    assert result.enob == pytest.approx(8.83, abs=0.05)
    assert result.amplitude == pytest.approx(amplitude, rel=1e-3)


# Coherence

@pytest.mark.parametrize("cycles", [409.3, 409.01, 409.001])
def test_tone_off_its_bin_raises(cycles):
    print(f"{cycles} cycles in {POINTS} points")
    with pytest.raises(MeasureError, match="not coherent"):
        spectrum.analyse(tone(cycles=cycles) + noise(1e-3))


def test_tone_slightly_off_its_bin_passes():
    print("409.0001 cycles leak too little to move SNDR")
    coherent = spectrum.analyse(tone() + noise(1e-3))
    near = spectrum.analyse(tone(cycles=409.0001) + noise(1e-3))
    assert near.sndr_db == pytest.approx(coherent.sndr_db, abs=0.1)


# Bad records

@pytest.mark.parametrize("case", ["empty", "short", "nan", "inf", "matrix", "constant", "text", "noise only"])
def test_bad_record_raises(case):
    print(f"record: {case}")
    records = {
        "empty": [],
        "short": tone(points=32, cycles=3),
        "nan": np.where(np.arange(POINTS) == 100, np.nan, tone()),
        "inf": np.where(np.arange(POINTS) == 100, np.inf, tone()),
        "matrix": tone().reshape(64, 64),
        "constant": np.full(POINTS, 0.75),
        "text": ["0.1"] * 100 + ["x"],
        "noise only": noise(1e-3),
    }
    with pytest.raises(MeasureError):
        spectrum.analyse(records[case])
