"""Stage model parameters from block simulations."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from frolt import measure, noise
from frolt.measure import MeasureError
from frolt.model import TICK, StageParameters, Table

PARAMETER_DECK = "tb/stage_model.sp"
SWITCH_DECK = "tb/switch_resistance.sp"
HELD_TARGETS = ("0.40", "0.62", "0.85", "1.12")
STARTUP_TIMES = (0.0, 0.5e-9, 1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 8e-9, 10e-9, 12e-9)
STARTUP_END = 0.3e-9
CAPACITANCE_LEVELS = (0.35, 0.55, 0.75, 0.95, 1.15)
CAPACITANCE_WINDOW = 0.025
CONVERSION_COLUMNS = ("v(vx)", "v(vct)", "v(stop)", "v(xlogic.steerb)", "stopped_current", "v(vout)")
SAMPLE_AFTER_PHI2 = 8 * TICK
DRIFT_START = 2e-9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
INCLUDE = re.compile(r"^\s*\.include\s+\"?\$ROOT/(\S+?)\"?\s*$", re.IGNORECASE)


def progress(message):
    print(f"frolt.stage_parameters: {message}", file=sys.stderr, flush=True)


# Decks

def defined_cells(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}


def expand(path, root, cells):
    """A deck with every $ROOT include written in, leaving out cells that the netlist supplies."""
    lines = []
    for line in (root / path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = Path(match.group(1))
            if included.parts[0] == "cells" and included.stem.lower() in cells:
                continue
            lines.extend(expand(included, root, cells).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def launch(name, deck, run):
    """Start one deck with the corner's header and netlist in the run folder."""
    netlist = run.netlist.read_text()
    body = expand(Path(deck), run.root, defined_cells(netlist)).splitlines()
    text = "\n".join([body[0], f".include {run.header}", f".include {run.netlist}", *body[1:]]) + "\n"
    path = run.folder / f"{name}.sp"
    path.write_text(text)
    progress(f"simulating {deck} as {path.name}")
    log = run.folder / f"{name}.log"
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=run.folder, stdout=output, stderr=subprocess.STDOUT)
    return process, path, log


def finish(job):
    """Wait for a deck; return its log, or fail on its exit status or an error line."""
    process, path, log = job
    status = process.wait()
    output = log.read_text()
    if status != 0:
        raise MeasureError(f"ngspice exited with status {status} on {path.name}; see {log.name}")
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|ERROR)\b|\s*meas\w*\s.*failed!", line)]
    if errors:
        raise MeasureError(f"{path.name}: {errors[0].strip()}")
    progress(f"{path.name} finished")
    return output


def simulate(name, deck, run):
    return finish(launch(name, deck, run))


def printed_figures(text, names):
    """Values printed as 'name = number' in an ngspice log; every name must be there."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the switch deck printed no {', '.join(missing)}")
    return values


# Held conversions

def held_conversion(path, vdd, vct, target):
    """Ramp time at the crossing, output at the crossing less the target, detector delay, threshold
    shift, charge after STOP and VX drift.

    The held output drops to ground at the start of phi2 and leaves it when the reset switch opens,
    so both instants are read from the output itself.
    """
    trace = measure.Trace(path, CONVERSION_COLUMNS)
    vout = trace.columns["v(vout)"]
    falls = trace.falls("v(vout)", vout[0] / 2)
    if len(falls) == 0:
        raise MeasureError(f"{path.name}: the held output never drops")
    phi2 = falls[0]
    low, high = (rises[rises > phi2] for rises in (trace.rises("v(vout)", 1e-3), trace.rises("v(vout)", 21e-3)))
    if len(low) == 0 or len(high) == 0:
        raise MeasureError(f"{path.name}: the held output never ramps")
    ramp_start = low[0] - 1e-3 * (high[0] - low[0]) / 20e-3
    sample = phi2 + SAMPLE_AFTER_PHI2
    if sample > trace.time[-1]:
        raise MeasureError(f"{path.name}: the data end before the residue sample")

    # Crossing and stop
    above = trace.columns["v(vx)"] - trace.columns["v(vct)"]
    later = trace.time > ramp_start
    crossings = measure.crossings(trace.time[later], above[later], 0.0, falling=False)
    if len(crossings) == 0:
        raise MeasureError(f"{path.name}: VX never crosses VCT")
    cross = crossings[0]
    before = (trace.time > cross - 1e-9) & (trace.time < cross - 0.2e-9)
    if np.count_nonzero(before) < 10:
        raise MeasureError(f"{path.name}: the ramp crosses too soon after it starts")
    beta = np.polyfit(vout[before], trace.columns["v(vx)"][before], 1)[0]
    stops = trace.rises("v(stop)", vdd / 2)
    stops = stops[stops > cross]
    steers = trace.rises("v(xlogic.steerb)", vdd / 2)
    steers = steers[steers > cross]
    if len(stops) == 0 or len(steers) == 0:
        raise MeasureError(f"{path.name}: the detector never stops the ramp")
    stop = stops[0]
    if stop >= sample:
        raise MeasureError(f"{path.name}: the detector stops the ramp after the residue sample")

    # Charge after STOP and drift after the stop
    inside = (trace.time > stop) & (trace.time < sample)
    time = np.concatenate(([stop], trace.time[inside], [sample]))
    current = np.concatenate(([trace.at("stopped_current", stop)], trace.columns["stopped_current"][inside],
                              [trace.at("stopped_current", sample)]))
    # Ramp source's own start, as a share of its current just before the stop
    settled = trace.at("stopped_current", stop - STARTUP_END)
    times = np.array([time for time in STARTUP_TIMES if ramp_start + time < stop - STARTUP_END])
    startup = trace.at("stopped_current", ramp_start + times) / settled

    return {
        "startup_times": times,
        "startup": startup,
        "ramp_time": cross - ramp_start,
        "crossing": trace.at("v(vout)", cross) - target,
        "beta": beta,
        "td": stop - cross,
        "stop_path": steers[0] - cross,
        "vct_shift": trace.at("v(vct)", cross) - vct,
        "stop_charge": measure.trapezoid(time, current),
        "drift_time": sample - stop,
        "drift": trace.at("v(vx)", sample) - trace.at("v(vx)", min(stop + DRIFT_START, sample)),
    }


def output_ramp(path, current, levels=CAPACITANCE_LEVELS, window=CAPACITANCE_WINDOW):
    """Output capacitance and dVX/dVo at each level, along the held output's clean ramp.

    The held source takes the ramp source's current I(Vo) less the charge that the output draws,
    so Co = (I(Vo) - I(VHOLD)) / (dVo/dt), averaged over a window about each level.
    """
    trace = measure.Trace(path, ("v(vout)", "v(vx)", "held_current"))
    vout = trace.columns["v(vout)"]
    capacitance, beta = [], []
    for level in levels:
        inside = np.abs(vout - level) < window
        inside &= np.concatenate(([False], np.diff(vout) > 0))
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"{path.name}: the ramp does not pass {level} V")
        slope = np.polyfit(trace.time[inside], vout[inside], 1)[0]
        drawn = current(vout[inside]) - trace.columns["held_current"][inside]
        capacitance.append(float(np.mean(drawn)) / slope)
        beta.append(np.polyfit(vout[inside], trace.columns["v(vx)"][inside], 1)[0])
    return np.array(capacitance), np.array(beta)


# Parameters

SWITCH_FIGURES = (
    "input_gate_ohm_0v35", "input_gate_ohm_0v75", "input_gate_ohm_1v15",
    "feedback_gate_ohm_0v35", "feedback_gate_ohm_0v75", "feedback_gate_ohm_1v15",
    "top_plate_gate_ohm", "dac_path_ohm_n", "dac_path_ohm_z", "dac_path_ohm_p",
)
SWITCH_LEVELS = (0.35, 0.75, 1.15)


def ordered(x, y):
    order = np.argsort(x)
    return Table(np.asarray(x)[order], np.asarray(y)[order])


def extract(run):
    """Simulate the blocks at this corner; return the stage parameters and the figures to print.

    The two decks run side by side, each on one thread.
    """
    job = launch("switch_resistance", SWITCH_DECK, run)
    try:
        simulate("stage_model", PARAMETER_DECK, run)
    except MeasureError:
        job[0].kill()
        raise
    switches = printed_figures(finish(job), SWITCH_FIGURES)
    return from_folder(run.folder, switches, run.vdd, run.temperature)


def from_folder(folder, switches, vdd, temperature):
    """Stage parameters from the parameter deck's files and the switch deck's figures."""
    values = measure.read_pairs(folder / "stage_parameters.dat")
    for name in ("trip", "a1", "vct", "c1", "c2", "co", "release", "slope"):
        if name not in values or not math.isfinite(values[name]):
            raise MeasureError(f"stage_parameters.dat holds no {name}")

    # Ramp current, equation 3, fitted from 0.3 V to 1.2 V
    sweep, columns = measure.read_table(folder / "stage_ramp_current.dat", ("ramp_current",), scale="v-sweep")
    current = columns["ramp_current"]
    inside = (sweep > 0.29) & (sweep < 1.21)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("stage_ramp_current.dat does not span 0.3 V to 1.2 V")
    slope, i0 = np.polyfit(sweep[inside], current[inside], 1)
    if not slope < 0:
        raise MeasureError(f"the ramp current rises with the output ({slope:.3g} A/V)")
    ro = -1 / slope

    # Output capacitance along the clean ramp
    co, ramp_betas = output_ramp(folder / "stage_ramp", Table(sweep, current))

    # Held conversions at D = 0, each against the target of its sampled input
    ratio = values["c1"] / values["c2"]
    held = []
    for target in HELD_TARGETS:
        sampled = (float(target) + measure.VCM) / 2
        ideal = measure.VCM + (1 + ratio) * (sampled - measure.VCM)
        held.append(held_conversion(folder / f"stage_conversion_{target}", vdd, values["vct"], ideal))
    ramp_times = [conversion["ramp_time"] for conversion in held]
    beta = float(np.mean([conversion["beta"] for conversion in held]))

    # Move the feedback branch's share of Co to VX at the crossings
    # On the clean ramp VX runs far above VCT, where the detector's input capacitance differs,
    # so C2·(1 - β) seen from the output changes with the level for a reason that the stage lacks.
    co = co + values["c2"] * (ramp_betas - beta)

    # Ramp source's own start, from the conversion with the longest run before its stop
    longest = max(held, key=lambda conversion: conversion["ramp_time"])
    parameters = StageParameters(
        c1=values["c1"],
        c2=values["c2"],
        beta=beta,
        i0=i0,
        ro=ro,
        startup=Table(longest["startup_times"], longest["startup"]),
        co=Table(CAPACITANCE_LEVELS, co),
        crossing=ordered(ramp_times, [conversion["crossing"] for conversion in held]),
        td=ordered(ramp_times, [conversion["td"] for conversion in held]),
        stop_charge=ordered(ramp_times, [conversion["stop_charge"] for conversion in held]),
        drift=ordered([conversion["drift_time"] for conversion in held], [conversion["drift"] for conversion in held]),
        release=values["release"],
        r_feedback=Table(SWITCH_LEVELS, [switches[f"feedback_gate_ohm_{level}"] for level in ("0v35", "0v75", "1v15")]),
        r_input=Table(SWITCH_LEVELS, [switches[f"input_gate_ohm_{level}"] for level in ("0v35", "0v75", "1v15")]),
        r_top_plate=switches["top_plate_gate_ohm"],
        r_dac={-1: switches["dac_path_ohm_n"], 0: switches["dac_path_ohm_z"], 1: switches["dac_path_ohm_p"]},
    )

    # Noise: sampled charge, detector and ramp source, at this corner's temperature
    terms = noise.input_noise(
        {"a1": values["a1"], "beta": beta, "co": float(np.interp(0.75, CAPACITANCE_LEVELS, co)), "cs": values["c1"] + values["c2"],
         "td": float(np.mean([conversion["stop_path"] for conversion in held]))},
        noise.read_spectrum(folder / "stage_noise_detector.dat"),
        noise.read_spectrum(folder / "stage_noise_ramp.dat"),
        temperature,
    )
    parameters.noise = terms["total"]

    figures = {
        "c1_ff": parameters.c1 * 1e15,
        "c2_ff": parameters.c2 * 1e15,
        "beta": parameters.beta,
        "cx_ff": (parameters.c2 / parameters.beta - parameters.c1 - parameters.c2) * 1e15,
        "i0_ua": i0 * 1e6,
        "ro_mohm": ro * 1e-6,
        "co_ff": float(np.interp(0.75, CAPACITANCE_LEVELS, co)) * 1e15,
        "co_change_ff": (co[-1] - co[0]) * 1e15,
        "startup_0ns": float(parameters.startup(0.0)),
        "startup_3ns": float(parameters.startup(3e-9)),
        "slope_mv_ns": values["slope"] * 1e-6,
        "vct_v": values["vct"],
        "trip_offset_mv": (values["trip"] - values["vct"]) * 1e3,
        "a1": values["a1"],
        "release_ns": parameters.release * 1e9,
        "noise_uv": terms["total"] * 1e6,
        "noise_sampling_uv": terms["sampling"] * 1e6,
        "noise_detector_uv": terms["detector"] * 1e6,
        "noise_ramp_uv": terms["ramp"] * 1e6,
        "r_top_plate_ohm": parameters.r_top_plate,
    }
    for index, conversion in enumerate(sorted(held, key=lambda item: item["ramp_time"]), start=1):
        figures[f"ramp_time_{index}_ns"] = conversion["ramp_time"] * 1e9
        figures[f"crossing_{index}_mv"] = conversion["crossing"] * 1e3
        figures[f"td_{index}_ns"] = conversion["td"] * 1e9
        figures[f"stop_charge_{index}_fc"] = conversion["stop_charge"] * 1e15
        figures[f"vct_shift_{index}_mv"] = conversion["vct_shift"] * 1e3
        figures[f"drift_{index}_mv"] = conversion["drift"] * 1e3
    for name, level in zip(("0v35", "0v75", "1v15"), SWITCH_LEVELS):
        figures[f"r_feedback_{name}_ohm"] = float(parameters.r_feedback(level))
        figures[f"r_input_{name}_ohm"] = float(parameters.r_input(level))
    for digit, name in ((-1, "n"), (0, "z"), (1, "p")):
        figures[f"r_dac_{name}_ohm"] = parameters.r_dac[digit]
    return parameters, figures

