"""Pipeline known answers."""

import numpy as np
import pytest

from frolt import linearity, spectrum
from frolt.measure import MeasureError
from frolt.pipeline import LSB, IdealStage, Pipeline, code_volts, correct, flash, sine_test

# Ramp in steps of 1/37 LSB from 16 LSB below the range to 16 LSB above it. No step lands on a
# code edge, where rounding in the stages could pick either code.
RAMP_LSB = -16 + (np.arange((512 + 32) * 37) + 0.5) / 37
RAMP = 0.35 + RAMP_LSB * LSB
RAMP_CODES = np.clip(np.floor(RAMP_LSB), 0, 511).astype(int)


def chain(*faults):
    """Seven ideal stages, with (stage number, faulty stage) pairs put in."""
    stages = [IdealStage() for _ in range(7)]
    for number, stage in faults:
        stages[number - 1] = stage
    return Pipeline(stages)


def ramp_codes(pipeline, seed=1):
    return pipeline.convert(RAMP, np.random.default_rng(seed))


class NoisyStage(IdealStage):
    def residue(self, vin, digit, rng):
        return super().residue(vin, digit, rng) + rng.normal(0.0, 1e-3, len(vin))


# Ideal chain

def test_ideal_stages_give_the_ideal_quantiser():
    print("slow ramp through seven ideal stages and the flash")
    codes = ramp_codes(chain())
    assert np.array_equal(codes, RAMP_CODES)
    assert np.array_equal(np.unique(codes), np.arange(512))


@pytest.mark.parametrize("digits, flash, code", [
    ([-1] * 7, 0, 0),
    ([1] * 7, 3, 511),
    ([0] * 7, 1, 255),
    ([1, -1, 0, 0, 0, 0, 0], 2, 320),
    ([-1, 1, 1, 0, 0, 0, -1], 0, 220),
])
def test_digital_correction(digits, flash, code):
    print(f"D = {digits}, flash {flash}: code {code}")
    assert correct(np.array(digits)[:, None], np.array([flash]))[0] == code


def test_flash_steps_at_its_thresholds():
    print("flash at 0.55 V, 0.75 V and 0.95 V, 1 uV either side")
    below = np.array([0.55, 0.75, 0.95]) - 1e-6
    assert list(flash(below)) == [0, 1, 2]
    assert list(flash(below + 2e-6)) == [1, 2, 3]
    assert list(flash(np.array([0.55, 0.75, 0.95]))) == [1, 2, 3]
    assert list(flash(np.array([-1.0, 3.0]))) == [0, 3]


def test_code_volts():
    print("code centres from 0.35 V to 1.15 V")
    expected = [0.35 + LSB / 2, 0.75 - LSB / 2, 0.75 + LSB / 2, 1.15 - LSB / 2]
    assert code_volts([0, 255, 256, 511]) == pytest.approx(expected)


def test_ideal_sine():
    print("-1 dBFS at 1.997 MHz through the ideal chain")
    result = sine_test(chain(), np.random.default_rng(1))
    assert result.cycles == 409
    assert result.frequency == pytest.approx(1.99707e6, abs=1.0)
    assert result.sndr_db == pytest.approx(6.02 * 9 + 1.76 - 1, abs=0.25)
    assert result.enob == pytest.approx(8.83, abs=0.05)
    assert result.sfdr_db > 65
    assert abs(result.offset_mv) < 0.01
    assert result.headroom_mv == pytest.approx(400 - 356.50, abs=0.05)
    assert result.end_hits == 0


def test_ideal_linearity():
    print("code density of the ideal chain")
    result = linearity.pipeline_linearity(chain(), np.random.default_rng(1))
    assert np.max(np.abs(result.dnl)) < 0.02
    assert np.max(np.abs(result.inl)) < 0.02
    assert result.missing == ()


# Comparator offsets

@pytest.mark.parametrize("number", range(1, 8))
@pytest.mark.parametrize("low, high", [(90e-3, 90e-3), (-90e-3, -90e-3), (90e-3, -90e-3), (-90e-3, 90e-3)])
def test_comparator_offsets_within_redundancy(number, low, high):
    print(f"stage {number}: comparators moved by {low * 1e3:+.0f} mV and {high * 1e3:+.0f} mV")
    stage = IdealStage(low=0.65 + low, high=0.85 + high)
    assert np.array_equal(ramp_codes(chain((number, stage))), RAMP_CODES)


def test_comparator_offsets_in_every_stage():
    print("random comparator offsets up to 90 mV in all seven stages")
    offsets = np.random.default_rng(7).uniform(-90e-3, 90e-3, (7, 2))
    stages = [IdealStage(low=0.65 + low, high=0.85 + high) for low, high in offsets]
    assert np.array_equal(ramp_codes(Pipeline(stages)), RAMP_CODES)


@pytest.mark.parametrize("number", [1, 4])
@pytest.mark.parametrize("shift", [150e-3, -150e-3])
def test_comparator_offset_beyond_redundancy(number, shift):
    print(f"stage {number}: both comparators moved by {shift * 1e3:+.0f} mV")
    pipeline = chain((number, IdealStage(low=0.65 + shift, high=0.85 + shift)))
    assert np.count_nonzero(ramp_codes(pipeline) != RAMP_CODES) > 1000
    result = linearity.pipeline_linearity(pipeline, np.random.default_rng(1))
    assert len(result.missing) == 64
    assert np.all(result.dnl[np.isin(result.codes, result.missing)] == -1)


# Residue offset and gain

@pytest.mark.parametrize("number, offset, expected", [
    (1, 20e-3, 10.0),
    (1, -20e-3, -10.0),
    (3, 40e-3, 5.0),
    (3, -40e-3, -5.0),
])
def test_residue_offset_refers_to_the_input(number, offset, expected):
    print(f"stage {number}: residue offset {offset * 1e3:+.0f} mV, chain offset {expected:+.1f} mV")
    result = sine_test(chain((number, IdealStage(offset=offset))), np.random.default_rng(1))
    assert result.offset_mv == pytest.approx(expected, abs=0.05)
    assert result.headroom_mv == pytest.approx(43.50 - abs(expected), abs=0.05)
    assert result.end_hits == 0


def test_residue_offset_of_150_mv_clips():
    print("stage 1: residue offset +150 mV clips the -1 dBFS tone")
    pipeline = chain((1, IdealStage(offset=150e-3)))
    result = sine_test(pipeline, np.random.default_rng(1))
    assert result.offset_mv > 60
    assert result.headroom_mv < 0
    assert result.end_hits > 0
    assert result.sndr_db < 40
    assert np.count_nonzero(ramp_codes(pipeline) != RAMP_CODES) > 10000
    with pytest.raises(MeasureError, match="end codes"):
        linearity.pipeline_linearity(pipeline, np.random.default_rng(1))


def gain_error_reference(error):
    """Ideal 9-bit codes of x + error·(x − D·VREF/2), x about VCM, D from the first stage alone."""
    cycles = 409
    x = spectrum.sine(4096, cycles, spectrum.dbfs_amplitude(-1.0))
    digit = (x >= 0.1).astype(int) - (x < -0.1)
    codes = np.clip(np.floor((x + error * (x - digit * 0.2) + 0.4) / LSB), 0, 511)
    return spectrum.analyse(codes * LSB).sndr_db


@pytest.mark.parametrize("gain", [2.02, 1.98])
def test_gain_error_sndr(gain):
    expected = gain_error_reference(gain / 2 - 1)
    print(f"stage 1 gain {gain}: SNDR {expected:.2f} dB expected")
    result = sine_test(chain((1, IdealStage(gain=gain))), np.random.default_rng(1))
    ideal = sine_test(chain(), np.random.default_rng(1))
    assert result.sndr_db == pytest.approx(expected, abs=0.02)
    assert ideal.sndr_db - result.sndr_db > 3.0


@pytest.mark.parametrize("gain, step", [(2.02, 0.63), (1.98, -0.64)])
def test_gain_error_dnl(gain, step):
    # The reconstructed input steps back (gain above 2) or forward by 2 mV, 1.28 LSB, where VIN
    # crosses 0.65 V and 0.85 V, so the codes on either side are hit twice or partly skipped.
    print(f"stage 1 gain {gain}: DNL {step:+.2f} at codes 191, 192, 319 and 320")
    result = linearity.pipeline_linearity(chain((1, IdealStage(gain=gain))), np.random.default_rng(1))
    steps = np.isin(result.codes, [191, 192, 319, 320])
    assert result.dnl[steps] == pytest.approx([step] * 4, abs=0.03)
    assert np.max(np.abs(result.dnl[~steps])) < 0.03
    assert result.missing == ()


# Generator

def test_noise_follows_the_seed():
    print("1 mV of residue noise in every stage, seeds 5, 5 and 6")
    pipeline = Pipeline([NoisyStage() for _ in range(7)])
    first, again, other = (ramp_codes(pipeline, seed) for seed in (5, 5, 6))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


@pytest.mark.parametrize("rng", [None, 1, np.random.RandomState(1)])
def test_generator_is_required(rng):
    print(f"rng given as {type(rng).__name__}")
    with pytest.raises(TypeError):
        chain().convert(RAMP, rng)


# Bad chains and inputs

@pytest.mark.parametrize("count", [0, 6, 8])
def test_wrong_stage_count_raises(count):
    print(f"{count} stages")
    with pytest.raises(ValueError, match="7"):
        Pipeline([IdealStage() for _ in range(count)])


def test_stage_without_methods_raises():
    print("a number in place of stage 3")
    stages = [IdealStage() for _ in range(7)]
    stages[2] = 2.0
    with pytest.raises(TypeError, match="stage 3"):
        Pipeline(stages)


class WrongDigit(IdealStage):
    def decide(self, vin, rng):
        return super().decide(vin, rng) * 2


class ShortDigit(IdealStage):
    def decide(self, vin, rng):
        return super().decide(vin, rng)[1:]


class NanResidue(IdealStage):
    def residue(self, vin, digit, rng):
        return np.where(vin > 1.0, np.nan, super().residue(vin, digit, rng))


@pytest.mark.parametrize("stage", [WrongDigit(), ShortDigit(), NanResidue()],
                         ids=lambda stage: type(stage).__name__)
def test_bad_stage_output_raises(stage):
    print(f"stage 2 is {type(stage).__name__}")
    with pytest.raises(MeasureError, match="stage 2"):
        ramp_codes(chain((2, stage)))


@pytest.mark.parametrize("vin", [[], [0.75, np.nan], [[0.75, 0.8]], ["x"]],
                         ids=["empty", "nan", "matrix", "text"])
def test_bad_input_raises(vin):
    print(f"input {vin!r}")
    with pytest.raises(MeasureError):
        chain().convert(vin, np.random.default_rng(1))
