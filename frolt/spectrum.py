"""Spectrum of a coherent record."""

import math
from dataclasses import dataclass

import numpy as np

from frolt.measure import MeasureError

FULL_SCALE = 0.8
HARMONICS = range(2, 10)
MINIMUM_POINTS = 64
BESIDE = (-2, -1, 1, 2)
LEAKAGE_LIMIT = 10.0
LEAKAGE_SHARE = 0.05
TONE_LIMIT = 1e3


@dataclass(frozen=True)
class Spectrum:
    bin: int
    amplitude: float
    sndr_db: float
    snr_db: float
    sfdr_db: float
    thd_db: float
    spur_bin: int
    harmonic_bins: tuple

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


# Coherent tone

def coherent_cycles(points, rate, frequency):
    """Cycle count nearest to frequency, the lower one on a tie.

    The count is coprime with points, so that every sample falls on its own phase, and no
    harmonic 2 to 9 folds onto the tone or the bins beside it.
    """
    if points < MINIMUM_POINTS:
        raise ValueError(f"{points} points, at least {MINIMUM_POINTS} are needed")
    if not 0 < frequency < rate / 2:
        raise ValueError(f"{frequency:g} Hz is not between DC and Nyquist at {rate:g} S/s")
    target = frequency / rate * points
    for cycles in sorted(range(1, (points + 1) // 2), key=lambda count: (abs(count - target), count)):
        if math.gcd(cycles, points) == 1 and clear_of_harmonics(cycles, points):
            return cycles
    raise ValueError(f"no usable cycle count in {points} points")


def clear_of_harmonics(cycles, points):
    return all(abs(folded(order * cycles, points) - cycles) > max(BESIDE) for order in HARMONICS)


def tone_frequency(cycles, points, rate):
    return cycles * rate / points


def dbfs_amplitude(level_db, full_scale=FULL_SCALE):
    """Peak amplitude of a sine at level_db against a full scale given peak to peak."""
    return full_scale / 2 * 10 ** (level_db / 20)


def sine(points, cycles, amplitude):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


# Analysis

def analyse(record):
    """Tone, SNDR, SNR, SFDR and THD of a coherent record under a rectangular window.

    The record must hold a whole number of the tone's cycles, so that the tone falls in one
    bin. A tone off its bin leaks into the bins beside it, and the record is refused when the
    four bins beside the tone average more than ten times the mean of the other bins and also
    hold more than 5 % of the noise and distortion. Leakage small enough to pass moves SNDR by
    less than 0.3 dB at 4096 points or more. Both conditions are needed because an ideal
    quantiser without noise puts spurs of its own beside the tone, up to about 17 dB above the
    mean at 16384 points.

    DC is excluded everywhere. Harmonics 2 to 9 are folded about Nyquist for THD, and SFDR is
    taken against the largest bin other than DC and the tone, harmonic or not.
    """
    samples = checked_record(record)
    power = one_sided_power(samples)
    tone = int(np.argmax(power[1:])) + 1
    harmonics = harmonic_bins(tone, len(samples))
    check_tone(power, tone, harmonics, len(samples))

    # Split signal, spurs and harmonics
    signal = power[tone]
    spurs = power.copy()
    spurs[[0, tone]] = 0.0
    spur = int(np.argmax(spurs))
    distortion = power[list(harmonics)].sum()
    total = spurs.sum()

    return Spectrum(
        bin=tone,
        amplitude=math.sqrt(2 * signal),
        sndr_db=decibels(signal / total),
        snr_db=decibels(signal / (total - distortion)),
        sfdr_db=decibels(signal / spurs[spur]),
        thd_db=decibels(distortion / signal),
        spur_bin=spur,
        harmonic_bins=harmonics,
    )


def checked_record(record):
    try:
        samples = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the record is not an array of numbers") from None
    if samples.ndim != 1:
        raise MeasureError(f"the record has {samples.ndim} dimensions, not one")
    if len(samples) < MINIMUM_POINTS:
        raise MeasureError(f"the record holds {len(samples)} points, at least {MINIMUM_POINTS} are needed")
    if not np.all(np.isfinite(samples)):
        count = np.count_nonzero(~np.isfinite(samples))
        raise MeasureError(f"the record holds {count} values that are not finite")
    if np.ptp(samples) == 0:
        raise MeasureError("the record is constant")
    return samples


def one_sided_power(samples):
    """Mean-square power in each bin from DC to Nyquist, so that a tone of amplitude A holds A²/2."""
    points = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / points ** 2
    power[1:] *= 2
    if points % 2 == 0:
        power[-1] /= 2
    return power


def folded(index, points):
    index %= points
    return min(index, points - index)


def harmonic_bins(tone, points):
    """Bins of harmonics 2 to 9 after folding, without DC, the tone or repeats."""
    bins = (folded(order * tone, points) for order in HARMONICS)
    return tuple(sorted({index for index in bins if index not in (0, tone)}))


def check_tone(power, tone, harmonics, points):
    if points % 2 == 0 and tone == points // 2:
        raise MeasureError("the largest bin is at Nyquist")
    beside = beside_bins(tone, harmonics, len(power))
    if not beside:
        raise MeasureError(f"harmonics fold onto every bin beside the tone at bin {tone}")

    # Estimate the floor
    floor = np.mean(np.delete(power, [0, tone, *beside, *harmonics]))
    if power[tone] < TONE_LIMIT * floor:
        raise MeasureError(f"no tone stands out of the noise (largest bin {tone})")

    # Refuse leakage that stands out and moves SNDR
    leakage = power[beside].sum()
    rest = power[1:].sum() - power[tone]
    if leakage > LEAKAGE_LIMIT * floor * len(beside) and leakage > LEAKAGE_SHARE * rest:
        raise MeasureError(
            f"the bins beside the tone at bin {tone} hold {leakage / rest:.1%} of the noise and distortion, "
            "so the record is not coherent"
        )


def beside_bins(tone, harmonics, count):
    bins = (tone + step for step in BESIDE)
    return [index for index in bins if 0 < index < count and index not in harmonics]


def decibels(ratio):
    return 10 * math.log10(ratio)
