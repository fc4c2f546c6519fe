"""Code-density linearity."""

from dataclasses import dataclass

import numpy as np

from frolt import spectrum
from frolt.measure import VCM, VREF, MeasureError
from frolt.pipeline import CODES

SAMPLES_PER_CODE = 32
OVERDRIVE = 40e-3


@dataclass(frozen=True)
class Linearity:
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    missing: tuple

    @property
    def dnl_worst(self):
        return worst(self.dnl)

    @property
    def inl_worst(self):
        return worst(self.inl)


def worst(values):
    """The value of largest magnitude, with its sign."""
    return float(values[np.argmax(np.abs(values))])


def histogram(codes, count=CODES):
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the codes are not an array of numbers") from None
    if codes.ndim != 1 or not np.all(np.isfinite(codes)):
        raise MeasureError("the codes must be one row of finite numbers")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= count)):
        raise MeasureError(f"a code is not a whole number from 0 to {count - 1}")
    return np.bincount(codes.astype(int), minlength=count)


def sine_histogram(codes, count=CODES):
    """DNL and INL in LSB from the codes of a sine that overdrives both ends of the range.

    Transition k lies at T[k] = −cos(π·H[k − 1]/S), with H the cumulative histogram and S the
    number of samples, in units of the sine's amplitude about its own centre. Widths are then
    normalised to their mean, so neither the amplitude nor the offset of the sine is needed.
    The end codes 0 and count − 1 are excluded. INL is taken at each code's lower transition
    against the line through the first and last transitions, and a missing code has DNL −1.
    """
    hits = histogram(codes, count)
    samples = hits.sum()
    if samples < SAMPLES_PER_CODE * count:
        raise MeasureError(f"{samples} samples, at least {SAMPLES_PER_CODE * count} are needed")
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasureError("the sine does not reach both end codes, so it does not overdrive the range")

    # Transitions 1 to count − 1, widths of codes 1 to count − 2
    transitions = -np.cos(np.pi * np.cumsum(hits)[:-1] / samples)
    widths = np.diff(transitions)
    width = widths.mean()

    inner = np.arange(1, count - 1)
    return Linearity(
        codes=inner,
        dnl=widths / width - 1,
        inl=(transitions[:-1] - transitions[0]) / width - (inner - 1),
        missing=tuple(int(code) for code in inner[hits[1:-1] == 0]),
    )


def pipeline_linearity(pipeline, rng, points=2 ** 17, rate=20e6, target=2e6, overdrive=OVERDRIVE):
    """Linearity of the pipeline from a coherent sine of amplitude VREF + overdrive about VCM.

    The default overdrive keeps both end codes hit for an offset of the chain of up to
    40 mV. The default record puts about 150 samples in each middle code.
    """
    cycles = spectrum.coherent_cycles(points, rate, target)
    vin = VCM + spectrum.sine(points, cycles, VREF + overdrive)
    return sine_histogram(pipeline.convert(vin, rng))
