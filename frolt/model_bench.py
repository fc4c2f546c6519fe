"""Stage model benches: the model against the transistors, and the 9-bit pipeline."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from frolt import linearity, measure, model, pipeline, post, spectrum, stage_parameters
from frolt.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TRANSFER_DECK = "tb/transfer.sp"
TRANSFER_WARMUP = 2
PIPELINE_SEED = 20261221
RATE = 20e6


@dataclass
class Run:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temperature: float


def progress(message):
    print(f"frolt.model_bench: {message}", file=sys.stderr, flush=True)


def run_environment():
    """The corner's run folder and supply as the deck benches read them, with header, netlist and temperature."""
    folder, vdd = post.run_environment()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP holds {os.environ['SIGNOFF_TEMP']!r}, not a number") from None
    run = Run(ROOT, folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), vdd, temperature)
    for path in (run.folder, run.header, run.netlist):
        if not path.exists():
            raise MeasureError(f"{path} is missing")
    return run


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def transistor_transfer(run, job):
    """The transfer bench's conversions on the transistors, once its deck has finished."""
    stage_parameters.finish(job)
    trace = measure.Trace(run.folder / "stage.dat", measure.STAGE_COLUMNS)
    conversions = measure.residues_at_edges(trace, run.vdd)
    measure.check_conversions(conversions, run.vdd)
    return conversions[TRANSFER_WARMUP:]


def agreement(run):
    """Model gain error against the transistors', on the same input steps.

    The transfer deck runs beside the block decks, each on one thread.
    """
    job = stage_parameters.launch("transfer", TRANSFER_DECK, run)
    try:
        parameters, figures = stage_parameters.extract(run)
    except MeasureError:
        job[0].kill()
        raise
    measured = transistor_transfer(run, job)
    transistors = (measure.fit_gain(measured).gain / 2 - 1) * 100
    progress(f"transistor gain error {transistors:+.4f} %")
    stage = model.Stage(parameters)
    modelled = model.transfer(stage, [conversion.vin for conversion in measured])
    mismatched = [c.index for c, m in zip(measured, modelled) if c.digit != m.digit]
    if mismatched:
        raise MeasureError(f"the model's sub-ADC decides otherwise than the transistors' in conversions {mismatched}")
    gain = (measure.fit_gain(modelled).gain / 2 - 1) * 100
    progress(f"model gain error {gain:+.4f} %")

    # Residues side by side
    for conversion, modelled_one in zip(measured, modelled):
        progress(f"VIN {conversion.vin:.4f} V  D {conversion.digit:+d}  transistors {conversion.vres:.5f} V  "
                 f"model {modelled_one.vres:.5f} V  difference {(modelled_one.vres - conversion.vres) * 1e3:+.2f} mV")
    figures |= {
        "transistor_gain_error_pct": transistors,
        "model_gain_error_pct": gain,
        "model_offset_mv": measure.fit_gain(modelled).offset * 1e3,
        "transistor_offset_mv": measure.fit_gain(measured).offset * 1e3,
        "model_minus_transistors_pp": gain - transistors,
        "gain_error_difference_pp": abs(gain - transistors),
    }
    report(figures)


def pipeline_bench(run):
    """Seven stages at this corner's parameters and a 2-bit flash, a −1 dBFS coherent tone."""
    parameters, figures = stage_parameters.extract(run)
    stages = [model.Stage(parameters) for _ in range(pipeline.STAGES)]
    result = pipeline.sine_test(pipeline.Pipeline(stages), np.random.default_rng(PIPELINE_SEED), rate=RATE)
    write_spectrum(run.folder / "spectrum.dat", result.record, RATE)
    figures |= {
        "sndr_db": result.sndr_db,
        "sfdr_db": result.sfdr_db,
        "enob": result.enob,
        "offset_mv": result.offset_mv,
        "room_mv": result.headroom_mv,
        "clipped_samples": result.end_hits,
    }
    report(figures)


def linearity_bench(run):
    """INL and DNL of the 9-bit pipeline from the code density of a long sine record."""
    parameters, figures = stage_parameters.extract(run)
    stages = [model.Stage(parameters) for _ in range(pipeline.STAGES)]
    result = linearity.pipeline_linearity(pipeline.Pipeline(stages), np.random.default_rng(PIPELINE_SEED), rate=RATE)
    figures |= {
        "dnl_worst_lsb": result.dnl_worst,
        "inl_worst_lsb": result.inl_worst,
        "missing_codes": len(result.missing),
    }
    report(figures)


def write_spectrum(path, record, rate):
    """Header 'frequency_hz power_dbfs', then one row per bin above DC up to Nyquist.

    DC is left out, since the record's mean is taken off first.
    """
    power = spectrum.one_sided_power(record - record.mean())[1:]
    full_scale = (spectrum.FULL_SCALE / 2) ** 2 / 2
    frequency = np.arange(1, len(power) + 1) * rate / len(record)
    rows = [f"{f:.6e} {10 * np.log10(max(p / full_scale, 1e-30)):.3f}" for f, p in zip(frequency, power)]
    Path(path).write_text("\n".join(["frequency_hz power_dbfs", *rows]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("agreement", "pipeline", "linearity"))
    arguments = parser.parse_args(argv)
    try:
        run = run_environment()
        {"agreement": agreement, "pipeline": pipeline_bench, "linearity": linearity_bench}[arguments.bench](run)
    except MeasureError as error:
        print(f"frolt.model_bench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
