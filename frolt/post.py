"""Bench figures from a run folder."""

import argparse
import os
import sys
from pathlib import Path

from frolt import measure, noise as noise_estimate, stress

DATA_FILES = {
    "transfer": "stage.dat",
    "offset": "stage.dat",
    "wakeup": "stage.dat",
    "power": "power.dat",
    "powerdown": "powerdown.dat",
    "noise": "noise_params.dat",
    "boot_stress": "boot.dat",
}
DEFAULT_WARMUP = {"transfer": 2, "offset": 2}


def progress(bench, message):
    print(f"frolt.post {bench}: {message}", file=sys.stderr, flush=True)


def run_environment():
    """Run folder from SIGNOFF_DIR and supply from SIGNOFF_VDD."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_VDD holds {text!r}, not a number") from None
    if not 0 < vdd < 10:
        raise measure.MeasureError(f"SIGNOFF_VDD holds {text!r}, not a supply")
    return Path(folder), vdd


def stage_trace(bench, path, columns=measure.STAGE_COLUMNS):
    trace = measure.Trace(path, columns)
    progress(bench, f"{len(trace)} time steps in {path}")
    return trace


def checked_conversions(bench, path, vdd, warmup):
    """Every conversion checked, then the ones after the warm-up."""
    conversions = measure.residues_at_edges(stage_trace(bench, path), vdd)
    measure.check_conversions(conversions, vdd)
    measured = conversions[warmup:]
    progress(bench, f"{len(conversions)} conversions checked, {len(measured)} measured")
    return measured


def transfer(bench, path, vdd, warmup):
    measured = checked_conversions(bench, path, vdd, warmup)

    # Fit and reconstruct
    fit = measure.fit_gain(measured)
    worst = measure.conversion_error(measured)
    comments = ["# k vin_v D vres_v error_mv"]
    for conversion in measured:
        comments.append(
            f"# {conversion.index} {conversion.vin:.6f} {conversion.digit:d} "
            f"{conversion.vres:.6f} {conversion.error * 1e3:+.4f}"
        )
    figures = {
        "conversion_error_mv": worst * 1e3,
        "gain_error_pct": (fit.gain / 2 - 1) * 100,
        "dac_error_mv": (fit.dac - measure.VREF * fit.gain / 2) * 1e3,
        "level_step_mv": fit.step * 1e3,
        "offset_mv": fit.offset * 1e3,
    }
    return comments, figures


def offset(bench, path, vdd, warmup):
    measured = checked_conversions(bench, path, vdd, warmup)
    return [], {"offset_mv": measure.fit_offset(measured) * 1e3}


def wakeup(bench, path, vdd, warmup):
    trace = stage_trace(bench, path, measure.STAGE_COLUMNS + ("pd",))

    # Judge each release on the frames before the next power-down, since power-down cuts a frame short
    figures = {}
    for number, (release, end) in enumerate(measure.release_windows(trace, vdd), start=1):
        conversions = measure.residues_at_edges(trace, vdd, after=release, before=end)
        measure.check_conversions(conversions, vdd)
        measured = conversions[warmup:]
        wake = measure.wake_time(measured, release, vdd)
        progress(bench, f"release {number} at {release * 1e9:.3f} ns, VIN {measured[-1].vin:.4f} V, "
                 f"{len(measured)} residues, settled {wake * 1e9:.3f} ns after release")
        figures[f"wake_ns_{number}"] = wake * 1e9
    return [], {"wake_ns": max(figures.values()), **figures}


def power(bench, path, vdd, warmup):
    trace = measure.Trace(path, measure.POWER_COLUMNS)
    progress(bench, f"{len(trace)} time steps in {path}")
    return [], {"power_mw": measure.frame_power(trace, vdd) * 1e3}


def powerdown(bench, path, vdd, warmup):
    trace = measure.Trace(path, measure.POWERDOWN_COLUMNS)
    progress(bench, f"{len(trace)} time steps in {path}")
    currents = measure.powerdown_currents(trace)

    # Add magnitudes so that a current passing through the stage between two pins still counts
    figures = {"current_ua": sum(abs(current) for current in currents.values()) * 1e6}
    figures.update({f"i_{pin}_ua": current * 1e6 for pin, current in currents.items()})
    return [], figures


def noise(bench, path, vdd, warmup):
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        temperature = float(text)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"SIGNOFF_TEMP holds {text!r}, not a temperature") from None
    parameters = noise_estimate.read_parameters(path)
    detector = noise_estimate.read_spectrum(path.parent / "noise_detector.dat")
    ramp = noise_estimate.read_spectrum(path.parent / "noise_ramp.dat")
    terms = noise_estimate.input_noise(parameters, detector, ramp, temperature)
    progress(bench, f"estimate at {temperature:g} C from .noise and kT/C")
    figures = {"input_noise_uv": terms["total"] * 1e6}
    figures.update({f"{name}_noise_uv": terms[name] * 1e6 for name in ("sampling", "detector", "ramp")})
    figures["detector_delay_ns"] = parameters["td"] * 1e9
    figures["output_capacitance_ff"] = parameters["co"] * 1e15
    return [], figures


# Nodes of the stage's sampling network in the stage testbench, port by port
STAGE_NETWORK = "xdut.xsn"
STAGE_NETWORK_CONNECTIONS = (
    "vdd", "0", "vin", "xdut.vx", "xdut.b1", "xdut.b2", "vout", "vcm", "vrefp", "vrefn",
    "phi1", "phi1e", "phi2", "xdut.selp", "xdut.selz", "xdut.seln",
)
NETWORK_NETLIST = Path(__file__).resolve().parents[1] / "cells" / "frolt_sampling_network.spice"


def boot_stress(bench, path, vdd, warmup):
    worst, junctions, thick = stress.boot_stress(path, NETWORK_NETLIST, STAGE_NETWORK_CONNECTIONS, STAGE_NETWORK)
    progress(bench, f"{len(worst)} bootstrap devices in {path}, {len(thick)} of them thick-oxide")

    # Judge the 1.8 V devices apart from the thick-oxide ones, whose rating is 5 V
    thin = {device: value for device, value in worst.items() if device not in thick}
    name = max(thin, key=thin.get)
    figures = {"boot_stress_v": thin[name], "boot_junction_v": max(junctions.values())}
    if thick:
        figures["boot_stress_thick_v"] = max(worst[device] for device in thick)
    figures.update({f"stress_{device.lower()}_v": value for device, value in worst.items()})
    return [f"# worst 1.8 V device {name}"], figures


BENCHES = {
    "transfer": transfer,
    "offset": offset,
    "wakeup": wakeup,
    "power": power,
    "powerdown": powerdown,
    "noise": noise,
    "boot_stress": boot_stress,
}


def figures_for(bench, warmup=None):
    """Comment lines and figures of one bench, from the run folder in the environment."""
    folder, vdd = run_environment()
    if warmup is None:
        warmup = DEFAULT_WARMUP.get(bench, 0)
    return BENCHES[bench](bench, folder / DATA_FILES[bench], vdd, warmup)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frolt.post", description="Print a bench's figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--warmup", type=int, help="conversions left out of the figures")
    args = parser.parse_args(argv)
    if args.warmup is not None and args.warmup < 0:
        parser.error("--warmup must not be negative")

    # Print nothing on stdout until every check has passed
    try:
        comments, figures = figures_for(args.bench, args.warmup)
    except measure.MeasureError as error:
        print(f"frolt.post {args.bench}: FAIL: {error}", file=sys.stderr)
        return 1
    for line in comments:
        print(line)
    # Round before printing so that a value of -1e-12 reads 0.000000, not -0.000000
    for name, value in figures.items():
        print(f"{name} = {round(value, 6) + 0.0:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
