"""Stage measurements."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

VCM = 0.75
VREF = 0.4
VREFN = 0.35
VREFP = 1.15
THRESHOLD_LOW = 0.65
THRESHOLD_HIGH = 0.85

RESIDUE_TOLERANCE = 60e-3
CODE_MARGIN = 20e-3
BELOW_RANGE = 0.1
SETTLE_BAND = 0.8e-3
INPUT_LEAD = 0.5e-9
WAKE_RESIDUES = 6
POWER_FRAMES = 8
POWERDOWN_WINDOW = 200e-9

STAGE_COLUMNS = (
    "vin", "phi1e", "phi2e", "d1", "d0", "ramp_en", "run",
    "load_b1", "load_b2", "load_vx", "latch2", "load_d1", "load_d0",
)
POWER_COLUMNS = ("p", "phi1e")
PINS = ("vdd", "iref", "vrefp", "vrefn", "vcm", "vct")
POWERDOWN_COLUMNS = tuple(f"i_{pin}" for pin in PINS)

DIGITS = {"00": -1, "01": 0, "10": 1}


class MeasureError(Exception):
    """A run file that is missing, garbled or fails a check."""


# Reading

def read_table(path, columns, scale="time"):
    """Header of names starting with the scale (time), then one row of numbers per step."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not text") from None
    if not text.strip():
        raise MeasureError(f"{path} is empty")

    # Reject a file that lacks its final newline. wrdata ends every row with
    # one, and a write cut short can leave a last row that still parses.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last row is truncated")

    lines = text.splitlines()
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: the header does not start with {scale}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    # Split rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            where = "last row is truncated" if number == len(lines) else f"line {number} is garbled"
            raise MeasureError(f"{path}: {where} ({len(fields)} values for {len(names)} columns)")
        rows.append(fields)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time steps")

    # Convert to numbers
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for name, field in zip(names, fields):
                try:
                    float(field)
                except ValueError:
                    message = f"{path}: line {number}, column {name} holds {field!r}, not a number"
                    raise MeasureError(message) from None
        raise
    if not np.all(np.isfinite(data)):
        number = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise MeasureError(f"{path}: line {number} holds a value that is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: {scale} does not advance")
    return time, {name: data[:, i] for i, name in enumerate(names)}


def read_pairs(path):
    """Lines of 'name value', blank lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {number} is garbled: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: line {number}, {fields[0]} holds {fields[1]!r}, not a number") from None
    return values


def crossings(time, values, level, falling):
    """Instants where the samples pass level, interpolated linearly."""
    above = values >= level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    start, stop = time[index], time[index + 1]
    first, second = values[index], values[index + 1]
    return start + (level - first) * (stop - start) / (second - first)


def trapezoid(time, values):
    """∫ x dt by the trapezoidal rule."""
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


class Trace:
    """Columns of one wrdata file against time."""

    def __init__(self, path, columns):
        self.path = Path(path)
        self.time, self.columns = read_table(self.path, columns)

    def __len__(self):
        return len(self.time)

    def at(self, name, when):
        """x(when), linear between time steps."""
        return np.interp(when, self.time, self.columns[name])

    def falls(self, name, level):
        return crossings(self.time, self.columns[name], level, falling=True)

    def rises(self, name, level):
        return crossings(self.time, self.columns[name], level, falling=False)

    def mean(self, name, start, stop):
        """(1 / (stop - start)) ∫ x dt from start to stop, ends interpolated."""
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise MeasureError(
                f"{self.path.name}: window {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns "
                f"is outside the data ({self.time[0] * 1e9:.3f} ns to {self.time[-1] * 1e9:.3f} ns)"
            )
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        values = np.concatenate(([self.at(name, start)], self.columns[name][inside], [self.at(name, stop)]))
        return trapezoid(time, values) / (stop - start)


# Stage transfer

def ideal_digit(vin):
    """D = +1 above 0.85 V, -1 below 0.65 V, else 0."""
    return 1 if vin > THRESHOLD_HIGH else -1 if vin < THRESHOLD_LOW else 0


def ideal_residue(vin, vdd):
    """2(VIN - VCM) - D·VREF + VCM, limited to [0, vdd]."""
    value = 2 * (vin - VCM) - ideal_digit(vin) * VREF + VCM
    return min(max(value, 0.0), vdd)


def reconstruct(vres, digit):
    """VCM + ((min(max(VRES, VREFN), VREFP) - VCM) + D·VREF) / 2."""
    return VCM + ((min(max(vres, VREFN), VREFP) - VCM) + digit * VREF) / 2


@dataclass
class Conversion:
    index: int
    sample_time: float
    residue_time: float
    ramp_end: float
    strobe_time: float
    vin: float
    vres: float
    code: str
    load_code: str
    ramp_running: bool

    @property
    def digit(self):
        return DIGITS[self.code]

    @property
    def error(self):
        """Reconstructed input minus VIN."""
        return reconstruct(self.vres, self.digit) - self.vin


def logic_code(trace, high, low, when, level):
    """Two bits at an instant, each 1 above level."""
    return "".join("1" if trace.at(name, when) > level else "0" for name in (high, low))


def residues_at_edges(trace, vdd, after=-np.inf, before=np.inf):
    """Conversion k: VRES = VCM + mean(V(b1) - V(vx), V(b2) - V(vx)) at its φ2e fall.

    VIN is read half a nanosecond before the φ1e fall, because the top-plate switch's own charge
    reaches the input node through the plates at that edge.
    """
    level = vdd / 2
    sample_times = trace.falls("phi1e", level)
    ramp_ends = trace.falls("ramp_en", level)
    strobes = trace.falls("latch2", level)
    residue_times = trace.falls("phi2e", level)

    # Skip φ2e falls ahead of the first sampling instant, since the phases can
    # leave reset from an unknown level and no charge was sampled for them.
    if len(sample_times) == 0:
        raise MeasureError(f"{trace.path.name}: phi1e never falls")
    residue_times = residue_times[(residue_times > sample_times[0]) & (residue_times > after)]
    residue_times = residue_times[residue_times < before]
    if len(residue_times) == 0:
        raise MeasureError(f"{trace.path.name}: no conversion")

    conversions = []
    for k, residue_time in enumerate(residue_times):
        label = f"{trace.path.name}: conversion {k} (phi2e falls at {residue_time * 1e9:.3f} ns)"

        # Pair with the sampling instant
        sample_time = sample_times[sample_times < residue_time][-1]
        if k > 0 and sample_time < residue_times[k - 1]:
            raise MeasureError(f"{label} has no phi1e fall of its own")
        if sample_time < after:
            raise MeasureError(f"{label} was sampled before release")
        later = sample_times[sample_times > residue_time]
        next_sample = later[0] if len(later) else np.inf

        # Find the ramp window and the strobe
        window = ramp_ends[(ramp_ends > sample_time) & (ramp_ends < next_sample)]
        if len(window) != 1:
            raise MeasureError(f"{label} has {len(window)} falls of ramp_en")
        next_residue = residue_times[k + 1] if k + 1 < len(residue_times) else np.inf
        strobe = strobes[(strobes > residue_time) & (strobes < next_residue)]
        if len(strobe) == 0:
            raise MeasureError(f"{label} has no latch2 fall after it")

        vx = trace.at("load_vx", residue_time)
        vres = VCM + ((trace.at("load_b1", residue_time) - vx) + (trace.at("load_b2", residue_time) - vx)) / 2
        conversions.append(Conversion(
            index=k,
            sample_time=float(sample_time),
            residue_time=float(residue_time),
            ramp_end=float(window[0]),
            strobe_time=float(strobe[0]),
            vin=float(trace.at("vin", sample_time - INPUT_LEAD)),
            vres=float(vres),
            code=logic_code(trace, "d1", "d0", residue_time, level),
            load_code=logic_code(trace, "load_d1", "load_d0", strobe[0], level),
            ramp_running=bool(trace.at("run", window[0]) > level),
        ))
    return conversions


def sub_adc_code(vres):
    """00 below 0.65 V, 10 above 0.85 V, else 01."""
    return "00" if vres < THRESHOLD_LOW else "10" if vres > THRESHOLD_HIGH else "01"


def check_conversions(conversions, vdd):
    """Raise on the first conversion that breaks a rule of the transfer."""
    for conversion in conversions:
        label = f"conversion {conversion.index} (VIN {conversion.vin:.4f} V, VRES {conversion.vres:.4f} V)"
        if conversion.code not in DIGITS:
            raise MeasureError(f"{label}: invalid code {conversion.code}")
        if conversion.ramp_running:
            raise MeasureError(f"{label}: ramp still running when ramp_en fell")

        ideal = ideal_residue(conversion.vin, vdd)
        if ideal < BELOW_RANGE and conversion.vres >= BELOW_RANGE:
            raise MeasureError(f"{label}: below range, but the output left reset (ideal {ideal:.4f} V)")
        if abs(conversion.vres - ideal) > RESIDUE_TOLERANCE:
            raise MeasureError(f"{label}: {(conversion.vres - ideal) * 1e3:+.1f} mV from the ideal residue")

        # Judge the next stage's code only clear of its thresholds
        if conversion.load_code not in DIGITS:
            raise MeasureError(f"{label}: next stage gives invalid code {conversion.load_code}")
        margin = min(abs(conversion.vres - THRESHOLD_LOW), abs(conversion.vres - THRESHOLD_HIGH))
        if margin > CODE_MARGIN and conversion.load_code != sub_adc_code(conversion.vres):
            raise MeasureError(
                f"{label}: next stage gives code {conversion.load_code}, expected {sub_adc_code(conversion.vres)}"
            )


def conversion_error(conversions):
    """max |VCM + ((min(max(VRES, VREFN), VREFP) - VCM) + D·VREF) / 2 - VIN|."""
    if not conversions:
        raise MeasureError("no measured conversion")
    return max(abs(conversion.error) for conversion in conversions)


@dataclass
class GainFit:
    gain: float
    dac: float
    offset: float
    step: float


def fit_gain(conversions):
    """VRES - VCM = G·(VIN - VCM) - K·D + VOS + S·[D = 0], least squares."""
    digits = np.array([conversion.digit for conversion in conversions])
    for digit in (-1, 0, 1):
        count = int(np.sum(digits == digit))
        if count < 2:
            raise MeasureError(f"code D {digit:+d} appears {count} times, the gain fit needs two")
    vin = np.array([conversion.vin for conversion in conversions])
    vres = np.array([conversion.vres for conversion in conversions])
    matrix = np.column_stack([vin - VCM, -digits, np.ones(len(digits)), digits == 0])
    solution, _, rank, _ = np.linalg.lstsq(matrix, vres - VCM, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the gain fit is singular")
    return GainFit(*(float(value) for value in solution))


def fit_offset(conversions):
    """VRES - VCM = G·(VIN - VCM) + VOS, least squares over D = 0; returns VOS."""
    if len(conversions) < 3:
        raise MeasureError(f"{len(conversions)} measured conversions, the offset fit needs three")
    for conversion in conversions:
        if conversion.digit != 0:
            raise MeasureError(
                f"conversion {conversion.index} (VIN {conversion.vin:.4f} V) has code D {conversion.digit:+d}, not 0"
            )
    vin = np.array([conversion.vin for conversion in conversions])
    vres = np.array([conversion.vres for conversion in conversions])
    matrix = np.column_stack([vin - VCM, np.ones(len(vin))])
    solution, _, rank, _ = np.linalg.lstsq(matrix, vres - VCM, rcond=None)
    if rank < 2:
        raise MeasureError("the offset fit is singular")
    return float(solution[1])


# Wake-up

def release_time(trace, vdd):
    """Release is the fall of pd."""
    falls = trace.falls("pd", vdd / 2)
    if len(falls) != 1:
        raise MeasureError(f"{trace.path.name}: pd falls {len(falls)} times, expected once")
    return float(falls[0])


def release_windows(trace, vdd):
    """(release, end) for every fall of pd, each ending at the next rise of pd or at the end of the data."""
    falls = trace.falls("pd", vdd / 2)
    rises = trace.rises("pd", vdd / 2)
    if len(falls) == 0:
        raise MeasureError(f"{trace.path.name}: pd never falls")
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        windows.append((float(fall), float(later[0]) if len(later) else float(trace.time[-1])))
    return windows


def first_settled(values, band):
    """First k with |x[i] - x[-1]| <= band for every i >= k."""
    outside = np.nonzero(np.abs(np.asarray(values) - values[-1]) > band)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


def wake_time(conversions, release, vdd):
    """Release to the φ2e fall of the first residue from which all lie within 0.8 mV of the last."""
    if len(conversions) < WAKE_RESIDUES:
        raise MeasureError(f"{len(conversions)} residues after release, wake-up needs {WAKE_RESIDUES}")
    last = conversions[-1]
    ideal = ideal_residue(last.vin, vdd)
    if abs(last.vres - ideal) > RESIDUE_TOLERANCE:
        raise MeasureError(f"last residue {last.vres:.4f} V is more than 60 mV from the ideal {ideal:.4f} V")
    first = first_settled([conversion.vres for conversion in conversions], SETTLE_BAND)
    return conversions[first].residue_time - release


# Power

def frame_power(trace, vdd):
    """Mean of p over the eight frames from the first to the ninth fall of φ1e."""
    falls = trace.falls("phi1e", vdd / 2)
    if len(falls) < POWER_FRAMES + 1:
        raise MeasureError(f"{trace.path.name}: phi1e falls {len(falls)} times, power needs {POWER_FRAMES + 1}")
    return trace.mean("p", falls[0], falls[POWER_FRAMES])


def powerdown_currents(trace):
    """Mean of each pin current over the last 200 ns."""
    stop = trace.time[-1]
    return {pin: trace.mean(f"i_{pin}", stop - POWERDOWN_WINDOW, stop) for pin in PINS}
