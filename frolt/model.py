"""Comparator-based switched-capacitor stage model."""

import math
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

from frolt.measure import MeasureError, THRESHOLD_HIGH, THRESHOLD_LOW, VCM, VREFN, VREFP

TICK = 2.5e-9
RESET_TO_SAMPLE = 7 * TICK
LEVELS = {-1: VREFN, 0: VCM, 1: VREFP}


@dataclass
class Table:
    """y(x), linear between points and held at the ends."""

    x: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        self.x = np.asarray(self.x, dtype=float)
        self.y = np.asarray(self.y, dtype=float)
        if self.x.ndim != 1 or self.x.shape != self.y.shape or len(self.x) < 1:
            raise MeasureError("a model table needs one or more (x, y) pairs of equal length")
        if not (np.all(np.isfinite(self.x)) and np.all(np.isfinite(self.y))):
            raise MeasureError("a model table holds a value that is not finite")
        if np.any(np.diff(self.x) <= 0):
            raise MeasureError("a model table's x does not rise")

    def __call__(self, x):
        return np.interp(x, self.x, self.y)


@dataclass
class StageParameters:
    """One corner's block figures, in SI units."""

    c1: float                     # sampling capacitors, from the pair's netlist
    c2: float
    beta: float                   # C2 / (C1 + C2 + Cx) seen from VX
    i0: float                     # ramp current at Vo = 0, equation 3
    ro: float                     # ramp source output resistance
    startup: Table                # ramp current as a share of its settled value, against time from the release
    co: Table                     # output capacitance against Vo
    crossing: Table               # Vo at the detector's trip less the target, D = 0, against ramp time
    td: Table                     # crossing to STOP, against ramp time at the crossing
    stop_charge: Table            # charge that reaches the output from STOP to the sample, against ramp time
    drift: Table                  # VX after the stop, stiff output, against time from the stop to the sample
    release: float                # RST fall to the reset switch opening
    r_feedback: Table             # feedback gate against its level
    r_input: Table                # next stage's input gate against its level
    r_top_plate: float            # next stage's top-plate switch
    r_dac: dict                   # DAC path for D = -1, 0, +1
    noise: float = 0.0            # input-referred noise, V rms

    def __post_init__(self):
        for name in ("c1", "c2", "beta", "i0", "ro", "release", "r_top_plate"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"stage parameter {name} is {value}, not a positive number")
        if not self.beta < 1:
            raise MeasureError(f"feedback factor {self.beta} is not below 1")
        if set(self.r_dac) != set(LEVELS):
            raise MeasureError("the DAC paths need D = -1, 0 and +1")


class Ramp:
    """Co(Vo)·dVo/dt = g(t)·(I0 − Vo/Ro) from Vo = 0, equations 3 and 4 with Co against Vo.

    g(t) is the ramp source's own start: it is steered to the output from the reset tick on,
    and its current is still rising when the reset switch lets the output go.
    """

    def __init__(self, parameters, step=2e-12, span=20e-9):
        self.parameters = parameters
        self.time = np.arange(0.0, span + step, step)
        share = parameters.startup(self.time)
        self.vo = np.zeros_like(self.time)
        vo = 0.0
        for index in range(1, len(self.time)):
            middle = 0.5 * (share[index - 1] + share[index])
            rate = middle * self.current(vo) / parameters.co(vo)
            half = vo + rate * step / 2
            vo += middle * self.current(half) / parameters.co(half) * step
            self.vo[index] = vo
        if np.any(np.diff(self.vo) <= 0):
            raise MeasureError("the modelled ramp stops rising before the end of the window")

    def current(self, vo):
        return self.parameters.i0 - vo / self.parameters.ro

    def slope(self, vo):
        """dVo/dt where the ramp passes Vo."""
        return np.interp(vo, self.vo[1:], np.diff(self.vo) / np.diff(self.time))

    def time_to(self, vo):
        """T(Vo), equation 5 with Co against Vo."""
        return np.interp(vo, self.vo, self.time)

    def voltage_at(self, time):
        """Vo(t), equation 4 with Co against Vo."""
        return np.interp(time, self.time, self.vo)


class Stage:
    """One 1.5-bit stage: sub-ADC, sampled charge, single ramp stopped by the detector."""

    def __init__(self, parameters, thresholds=(THRESHOLD_LOW, THRESHOLD_HIGH)):
        self.parameters = parameters
        self.ramp = Ramp(parameters)
        self.thresholds = thresholds

    def decide(self, vin, rng):
        low, high = self.thresholds
        vin = np.asarray(vin, dtype=float)
        return np.where(vin > high, 1, np.where(vin < low, -1, 0))

    def target(self, vin, digit):
        """Vo where VX returns to VCM: VCM + (1 + C1/C2)(VIN − VCM) − (C1/C2)(level − VCM)."""
        p = self.parameters
        ratio = p.c1 / p.c2
        level = np.choose(np.asarray(digit) + 1, [LEVELS[-1], LEVELS[0], LEVELS[1]])
        return VCM + (1 + ratio) * (np.asarray(vin) - VCM) - ratio * (level - VCM)

    def crossing(self, target, digit):
        """Vo when VX reaches the detector's trip point.

        The measured offset holds VCT's shift of equation 15 over β, the threshold pin's own kick
        at the ramp time of the crossing and the feedback gate's drop, all at D = 0. The selected
        DAC path adds its drop: the ramp current through C1 lifts B1 by I·R as the detector trips.
        """
        p = self.parameters
        ratio = p.c1 / p.c2
        dac_current = p.beta * p.c1 * self.ramp.slope(target)
        dac_ohm = np.choose(np.asarray(digit) + 1, [p.r_dac[-1], p.r_dac[0], p.r_dac[1]])
        static = target - ratio * dac_current * (dac_ohm - p.r_dac[0])
        vo = static
        for _ in range(3):
            vo = static + p.crossing(self.ramp.time_to(np.maximum(vo, 0.0)))
        return vo

    def redistribution(self, vo):
        """Vo lost after the stop as the plates behind the gates catch up: Σ C·I·R / Co."""
        p = self.parameters
        slope = self.ramp.slope(vo)
        series = (1 - p.beta) * p.c2
        feedback = series * series * slope * p.r_feedback(vo)
        load = 2 * p.c1 * p.c1 * slope * (p.r_input(vo) + 2 * p.r_top_plate)
        return (feedback + load) / p.co(vo)

    def settle(self, vin, digit):
        """Residue of a noiseless conversion."""
        p = self.parameters
        window = RESET_TO_SAMPLE - p.release
        crossing = self.crossing(self.target(vin, digit), digit)
        started = crossing > 0

        # Overshoot: the ramp runs on for Td past the crossing, then the charge after STOP
        t_cross = self.ramp.time_to(np.maximum(crossing, 0.0))
        t_stop = np.minimum(t_cross + p.td(t_cross), window)
        stopped = self.ramp.voltage_at(t_stop)
        after = np.where(t_stop < window, p.stop_charge(t_cross) / p.co(stopped), 0.0)
        final = stopped + after - self.redistribution(stopped)

        # VX drift from the stop to the sample, through C2 onto the floating output
        final = final + p.drift(window - t_stop) * p.c2 / p.co(stopped)
        return np.where(started, final, 0.0)

    def residue(self, vin, digit, rng):
        vin = np.asarray(vin, dtype=float)
        if rng is not None and self.parameters.noise > 0:
            vin = vin + rng.normal(0.0, self.parameters.noise, vin.shape)
        return self.settle(vin, digit)


def transfer(stage, vin):
    """Noiseless conversions of the input steps, as the transfer bench's fit reads them."""
    vin = np.asarray(vin, dtype=float)
    digits = stage.decide(vin, None)
    vres = stage.settle(vin, digits)
    return [SimpleNamespace(digit=int(d), vin=float(v), vres=float(r)) for d, v, r in zip(digits, vin, vres)]
