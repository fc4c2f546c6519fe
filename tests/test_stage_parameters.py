"""Stage model parameters: reading the block runs against known answers."""

from pathlib import Path

import numpy as np
import pytest

from frolt import stage_parameters
from frolt.measure import MeasureError
from frolt.model import Table

VDD = 1.8
VCT = 0.689
STEP = 5e-12


def write_columns(path, names, columns, scale="time"):
    rows = [" ".join([scale, *names])]
    rows += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


def held_run(path, ramp_start=15.4e-9, slope=80e6, threshold_out=0.5, delay=1.3e-9, shift=1e-3,
             current=60e-6, tail=0.3e-9, target=0.65):
    """A held conversion: output dropped at 12 ns, ramped, VX crossing VCT at threshold_out."""
    time = np.arange(0, 33e-9, STEP)
    vout = np.where(time < 12e-9, target, np.clip((time - ramp_start) * slope, 0.0, target))
    beta = 0.38
    vx = 0.75 + beta * (vout - threshold_out) + (VCT - 0.75)
    vx = np.where(time < 12e-9, 0.75, vx)
    cross = ramp_start + (threshold_out + shift / beta) / slope
    vct = np.full_like(time, VCT + shift)
    stop = np.where(time > cross + delay, VDD, 0.0)
    steer = np.where(time > cross + delay + 0.2e-9, VDD, 0.0)
    stopped = np.where(time < cross + delay, current, current * np.exp(-(time - cross - delay) / tail))
    write_columns(path, stage_parameters.CONVERSION_COLUMNS, [time, vx, vct, stop, steer, stopped, vout])
    return cross


def test_held_conversion_reads_its_known_answers(tmp_path):
    path = tmp_path / "held"
    cross = held_run(path)
    result = stage_parameters.held_conversion(path, VDD, VCT, target=0.65)
    assert result["ramp_time"] == pytest.approx(cross - 15.4e-9, abs=2 * STEP)
    assert result["crossing"] == pytest.approx(0.5 + 1e-3 / 0.38 - 0.65, abs=2e-4)
    assert result["td"] == pytest.approx(1.3e-9, abs=2 * STEP)
    assert result["stop_path"] == pytest.approx(1.5e-9, abs=2 * STEP)
    assert result["vct_shift"] == pytest.approx(1e-3, rel=1e-6)
    assert result["stop_charge"] == pytest.approx(60e-6 * 0.3e-9, rel=0.03)
    assert result["beta"] == pytest.approx(0.38, rel=1e-3)
    assert result["startup"] == pytest.approx(np.ones(len(result["startup"])))


def test_held_conversion_reads_the_ramp_sources_start(tmp_path):
    path = tmp_path / "held"
    held_run(path)
    trace = np.loadtxt(path, skiprows=1)
    time, current = trace[:, 0], trace[:, 5]
    rising = np.where(time < 15.4e-9 + 4e-9, 0.5 + 0.5 * (time - 15.4e-9) / 4e-9, 1.0)
    trace[:, 5] = current * np.where(time < 15.4e-9, 0.5, rising)
    write_columns(path, stage_parameters.CONVERSION_COLUMNS, [trace[:, index] for index in range(7)])
    result = stage_parameters.held_conversion(path, VDD, VCT, target=0.65)
    startup = dict(zip(np.round(result["startup_times"] * 1e9, 3), result["startup"]))
    assert startup[0.0] == pytest.approx(0.5, abs=0.01)
    assert startup[2.0] == pytest.approx(0.75, abs=0.01)
    assert startup[5.0] == pytest.approx(1.0, abs=1e-6)


def test_held_conversion_without_a_crossing_fails(tmp_path):
    path = tmp_path / "held"
    held_run(path, threshold_out=0.9)
    with pytest.raises(MeasureError, match="never crosses"):
        stage_parameters.held_conversion(path, VDD, VCT, target=0.65)


def test_output_ramp_gives_the_capacitance(tmp_path):
    time = np.arange(0, 20e-9, STEP)
    slope = 80e6
    vout = np.clip(0.2 + (time - 2e-9) * slope, 0.2, 1.3)
    capacitance = 700e-15 + 10e-15 * (vout - 0.75)
    current = Table([0.0, 1.5], [62e-6, 62e-6 - 1.5 / 10e6])
    held = current(vout) - capacitance * np.gradient(vout, time)
    path = tmp_path / "ramp"
    vx = 0.75 + 0.4 * vout
    write_columns(path, ("v(vout)", "v(vx)", "held_current"), [time, vout, vx, held])
    capacitance, beta = stage_parameters.output_ramp(path, current)
    assert capacitance * 1e15 == pytest.approx([696.0, 698.0, 700.0, 702.0, 704.0], abs=0.05)
    assert beta == pytest.approx([0.4] * 5, rel=1e-6)


def test_output_ramp_short_of_the_top_fails(tmp_path):
    time = np.arange(0, 10e-9, STEP)
    vout = np.clip(time * 80e6, 0.0, 0.9)
    path = tmp_path / "ramp"
    write_columns(path, ("v(vout)", "v(vx)", "held_current"), [time, vout, vout, np.zeros_like(time)])
    with pytest.raises(MeasureError, match="does not pass"):
        stage_parameters.output_ramp(path, Table([0.0], [60e-6]))


def test_printed_figures_need_every_name():
    text = "a_ohm = 1.5e+02\n b_ohm =  2.0e+02\nnoise here\n"
    assert stage_parameters.printed_figures(text, ("a_ohm", "b_ohm")) == {"a_ohm": 150.0, "b_ohm": 200.0}
    with pytest.raises(MeasureError, match="c_ohm"):
        stage_parameters.printed_figures(text, ("a_ohm", "c_ohm"))


def test_expand_writes_in_includes_and_leaves_out_supplied_cells(tmp_path):
    (tmp_path / "tb").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "tb" / "deck.sp").write_text(
        "title\n.include $ROOT/tb/part.spice\n.include $ROOT/cells/frolt_zcd.spice\n"
        ".include $ROOT/cells/frolt_parent.spice\nX1 a b $ROOT/data\n"
    )
    (tmp_path / "tb" / "part.spice").write_text("R1 a b 1k\n")
    (tmp_path / "cells" / "frolt_parent.spice").write_text(".subckt frolt_parent a\n.ends\n")
    (tmp_path / "cells" / "frolt_zcd.spice").write_text(".subckt frolt_zcd a\n.ends\n")
    text = stage_parameters.expand(Path("tb/deck.sp"), tmp_path, {"frolt_zcd"})
    assert "R1 a b 1k" in text
    assert ".subckt frolt_parent" in text
    assert ".subckt frolt_zcd" not in text
    assert f"X1 a b {tmp_path}/data" in text
