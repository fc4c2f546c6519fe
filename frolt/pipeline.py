"""Nine-bit pipeline of 1.5-bit stages."""

from dataclasses import dataclass

import numpy as np

from frolt import spectrum
from frolt.measure import THRESHOLD_HIGH, THRESHOLD_LOW, VCM, VREF, MeasureError

STAGES = 7
BITS = 9
CODES = 2 ** BITS
LSB = 2 * VREF / CODES
WEIGHTS = 2 ** np.arange(STAGES, 0, -1)
FLASH_THRESHOLDS = np.array([VCM - VREF / 2, VCM, VCM + VREF / 2])


@dataclass
class IdealStage:
    """Stage equations without noise or clipping.

    The residue is VCM + gain·(VIN − VCM − D·VREF/2) + offset, which is 2(VIN − VCM) − D·VREF + VCM
    at the defaults. The gain, the residue offset and the two comparator thresholds can be moved
    to model a faulty stage.
    """

    gain: float = 2.0
    offset: float = 0.0
    low: float = THRESHOLD_LOW
    high: float = THRESHOLD_HIGH

    def decide(self, vin, rng):
        return (vin >= self.high).astype(int) - (vin < self.low).astype(int)

    def residue(self, vin, digit, rng):
        return VCM + self.gain * (vin - VCM - digit * VREF / 2) + self.offset


class Pipeline:
    """Seven stages, a 2-bit flash on the last residue and digital correction.

    Every stage receives the caller's generator, so that a run is repeated exactly from its seed.
    """

    def __init__(self, stages):
        stages = list(stages)
        if len(stages) != STAGES:
            raise ValueError(f"{len(stages)} stages given, the pipeline takes {STAGES}")
        for number, stage in enumerate(stages, start=1):
            if not (callable(getattr(stage, "decide", None)) and callable(getattr(stage, "residue", None))):
                raise TypeError(f"stage {number} has no decide and residue methods")
        self.stages = stages

    def digits(self, vin, rng):
        """D of every stage, one row a stage, and the flash code of the last residue."""
        vin = checked_input(vin)
        if not isinstance(rng, np.random.Generator):
            raise TypeError("rng must be a numpy Generator")
        rows = []
        for number, stage in enumerate(self.stages, start=1):
            digit = checked_digit(stage.decide(vin, rng), vin, number)
            vin = checked_residue(stage.residue(vin, digit, rng), vin, number)
            rows.append(digit)
        return np.array(rows), flash(vin)

    def convert(self, vin, rng):
        return correct(*self.digits(vin, rng))

    def estimate(self, vin, rng):
        return code_volts(self.convert(vin, rng))


# Conversion steps

def flash(residue):
    """0 to 3, stepping up where the residue reaches VCM − VREF/2, VCM and VCM + VREF/2."""
    return np.searchsorted(FLASH_THRESHOLDS, residue, side="right")


def correct(digits, flash_code):
    """Σ (D + 1)·2^(8 − i) over stages i = 1 to 7, plus the flash code, 0 to 511."""
    return WEIGHTS @ (digits + 1) + flash_code


def code_volts(codes):
    """Centre of each code's input range, VCM − VREF + (code + 1/2)·LSB."""
    return VCM - VREF + (np.asarray(codes) + 0.5) * LSB


# Stage outputs

def checked_input(vin):
    try:
        vin = np.asarray(vin, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the input is not an array of volts") from None
    if vin.ndim != 1 or len(vin) == 0:
        raise MeasureError("the input must be a non-empty array of volts")
    if not np.all(np.isfinite(vin)):
        raise MeasureError("the input holds values that are not finite")
    return vin


def checked_digit(digit, vin, number):
    digit = np.asarray(digit)
    if digit.shape != vin.shape or not np.all(np.isin(digit, (-1, 0, 1))):
        raise MeasureError(f"stage {number} gave digits other than -1, 0 and +1, one per input")
    return digit.astype(int)


def checked_residue(residue, vin, number):
    residue = np.asarray(residue, dtype=float)
    if residue.shape != vin.shape or not np.all(np.isfinite(residue)):
        raise MeasureError(f"stage {number} gave residues that are not finite, one per input")
    return residue


# Sine test

@dataclass(frozen=True)
class SineTest:
    cycles: int
    frequency: float
    spectrum: spectrum.Spectrum
    offset_mv: float
    headroom_mv: float
    end_hits: int
    record: np.ndarray

    @property
    def sndr_db(self):
        return self.spectrum.sndr_db

    @property
    def sfdr_db(self):
        return self.spectrum.sfdr_db

    @property
    def enob(self):
        return self.spectrum.enob


def sine_test(pipeline, rng, points=4096, rate=20e6, target=2e6, level_db=-1.0):
    """Convert a coherent sine about VCM and measure its spectrum, offset and headroom.

    The offset is the mean of the reconstructed input less the mean of the true input. Over whole
    cycles the tone drops out of both means, so the offset of the chain remains, referred to
    the input. The headroom is VREF less the measured amplitude and the offset's magnitude,
    the distance in mV from the nearer peak to its end of the 0.35 V to 1.15 V code range. It
    goes negative once the tone is clipped, and end_hits then counts the samples at code 0 or 511.
    """
    cycles = spectrum.coherent_cycles(points, rate, target)
    vin = VCM + spectrum.sine(points, cycles, spectrum.dbfs_amplitude(level_db))
    codes = pipeline.convert(vin, rng)
    estimate = code_volts(codes)

    # Measure the tone
    tone = spectrum.analyse(estimate)
    if tone.bin != cycles:
        raise MeasureError(f"the largest bin is {tone.bin}, not the tone at bin {cycles}")
    offset = estimate.mean() - vin.mean()

    return SineTest(
        cycles=cycles,
        frequency=spectrum.tone_frequency(cycles, points, rate),
        spectrum=tone,
        offset_mv=offset * 1e3,
        headroom_mv=(VREF - abs(offset) - tone.amplitude) * 1e3,
        end_hits=int(np.count_nonzero((codes == 0) | (codes == CODES - 1))),
        record=estimate,
    )
