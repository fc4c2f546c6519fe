"""Stage model: the ramp's equations and the stage's terms against known answers."""

import math

import numpy as np
import pytest

from frolt import measure
from frolt.measure import MeasureError, VCM
from frolt.model import Ramp, Stage, StageParameters, Table, transfer

I0 = 60e-6
RO = 8e6
CO = 750e-15


def parameters(**changes):
    """A stage with no delay, no drops and its trip on the target, so that it lands on the target."""
    values = dict(
        c1=200e-15, c2=200e-15, beta=0.4, i0=I0, ro=RO, startup=Table([0.0], [1.0]), co=Table([0.0, 1.5], [CO, CO]),
        crossing=Table([0.0], [0.0]), td=Table([0.0], [0.0]),
        stop_charge=Table([0.0], [0.0]), drift=Table([0.0], [0.0]), release=1e-9,
        r_feedback=Table([0.0], [0.0]), r_input=Table([0.0], [0.0]), r_top_plate=1e-9,
        r_dac={-1: 0.0, 0: 0.0, 1: 0.0},
    )
    values.update(changes)
    return StageParameters(**values)


INPUTS = np.array([0.37, 0.45, 0.53, 0.61, 0.69, 0.75, 0.81, 0.89, 0.97, 1.05, 1.13])


def fitted_gain(stage):
    return measure.fit_gain(transfer(stage, INPUTS)).gain


# Ramp

def test_ramp_time_follows_equation_5():
    ramp = Ramp(parameters())
    for vo in (0.2, 0.6, 1.1):
        expected = -math.log(1 - vo / (I0 * RO)) * CO * RO
        assert ramp.time_to(vo) == pytest.approx(expected, rel=1e-4)


def test_ramp_voltage_follows_equation_4():
    ramp = Ramp(parameters())
    for time in (3e-9, 9e-9, 15e-9):
        expected = I0 * RO * (1 - math.exp(-time / (RO * CO)))
        assert ramp.voltage_at(time) == pytest.approx(expected, rel=1e-4)


def test_ramp_slope_falls_with_larger_capacitance_at_the_top():
    rising = parameters(co=Table([0.35, 1.15], [CO, 1.1 * CO]))
    ramp = Ramp(rising)
    assert ramp.slope(1.15) == pytest.approx((I0 - 1.15 / RO) / (1.1 * CO), rel=1e-3)
    assert ramp.slope(0.35) > ramp.slope(1.15)


def test_ramp_start_delays_the_output():
    late = Ramp(parameters(startup=Table([0.0, 4e-9], [0.5, 1.0])))
    settled = Ramp(parameters())
    assert late.time_to(0.5) - settled.time_to(0.5) == pytest.approx(1e-9, rel=0.01)


# Stage

def test_ideal_stage_lands_on_the_ideal_residue():
    stage = Stage(parameters())
    for conversion in transfer(stage, INPUTS):
        assert conversion.vres == pytest.approx(measure.ideal_residue(conversion.vin, 1.8), abs=1e-6)


def test_gain_follows_equation_7():
    delay = 1.5e-9
    stage = Stage(parameters(td=Table([0.0], [delay])))
    assert fitted_gain(stage) == pytest.approx(2 * math.exp(-delay / (RO * CO)), rel=2e-5)


def test_crossing_below_the_target_cancels_the_overshoot():
    delay = 1.5e-9
    overshoot = I0 / CO * delay
    stage = Stage(parameters(td=Table([0.0], [delay]), crossing=Table([0.0], [-overshoot])))
    residue = transfer(stage, [0.75])[0].vres
    assert residue == pytest.approx(0.75, abs=2e-3)


def test_crossing_offset_moves_the_residue_one_to_one():
    shifted = Stage(parameters(crossing=Table([0.0], [1e-3])))
    difference = transfer(shifted, [0.75])[0].vres - 0.75
    assert difference == pytest.approx(1e-3, rel=1e-3)


def test_crossing_offset_that_grows_with_ramp_time_raises_the_gain():
    growing = Stage(parameters(crossing=Table([2e-9, 14e-9], [0.0, 2e-3])))
    assert fitted_gain(growing) > fitted_gain(Stage(parameters()))


def test_charge_after_stop_adds_over_co():
    stage = Stage(parameters(stop_charge=Table([0.0], [15e-15])))
    difference = transfer(stage, [0.75])[0].vres - 0.75
    assert difference == pytest.approx(15e-15 / CO, rel=1e-3)


def test_drops_behind_the_gates_lower_the_output_after_the_stop():
    feedback = Stage(parameters(r_feedback=Table([0.0], [500.0])))
    load = Stage(parameters(r_input=Table([0.0], [300.0])))
    assert transfer(feedback, [0.75])[0].vres < 0.75
    assert transfer(load, [0.75])[0].vres < 0.75


def test_dac_drop_beyond_the_middle_path_moves_only_its_own_level():
    stage = Stage(parameters(r_dac={-1: 150.0, 0: 150.0, 1: 400.0}))
    low, middle, high = transfer(stage, [0.45, 0.75, 1.05])
    assert low.vres == pytest.approx(0.55, abs=1e-6)
    assert middle.vres == pytest.approx(0.75, abs=1e-6)
    assert high.vres < 0.95 - 1e-4


def test_below_range_stays_at_reset():
    stage = Stage(parameters())
    assert transfer(stage, [0.15])[0].vres == 0.0


def test_late_crossing_stops_at_the_window():
    slow = Stage(parameters(i0=20e-6))
    assert transfer(slow, [1.13])[0].vres < 1.0


def test_noise_needs_a_generator_and_is_seeded():
    stage = Stage(parameters(noise=1e-3))
    vin = np.full(2000, 0.75)
    digits = stage.decide(vin, None)
    first = stage.residue(vin, digits, np.random.default_rng(5))
    again = stage.residue(vin, digits, np.random.default_rng(5))
    assert np.array_equal(first, again)
    assert np.std(first) == pytest.approx(2e-3, rel=0.1)
    assert np.all(stage.residue(vin, digits, None) == stage.settle(vin, digits))


# Parameters

def test_table_holds_its_ends():
    table = Table([1.0, 2.0], [10.0, 20.0])
    assert table(0.0) == 10.0
    assert table(1.5) == pytest.approx(15.0)
    assert table(3.0) == 20.0


@pytest.mark.parametrize("x, y", [([2.0, 1.0], [0.0, 0.0]), ([1.0], [math.nan]), ([], []), ([1.0, 2.0], [0.0])])
def test_garbled_table_fails(x, y):
    with pytest.raises(MeasureError):
        Table(x, y)


@pytest.mark.parametrize("name, value", [("c1", 0.0), ("ro", -1.0), ("beta", 1.2), ("i0", math.nan)])
def test_bad_parameter_fails(name, value):
    with pytest.raises(MeasureError):
        parameters(**{name: value})


def test_missing_dac_level_fails():
    with pytest.raises(MeasureError):
        parameters(r_dac={-1: 0.0, 1: 0.0})
