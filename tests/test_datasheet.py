"""Datasheet generator parsing, margins and failures."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "doc" / "make_datasheet.py"

loader = importlib.util.spec_from_file_location("make_datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


@pytest.fixture
def configuration():
    return datasheet.read_configuration(CASES / "datasheet_limits.toml", "frolt")


@pytest.fixture
def specs(configuration):
    return {spec.name: spec for spec in configuration.specs}


@pytest.fixture
def rows(configuration):
    values = datasheet.read_values(CASES / "datasheet_values.csv", configuration.specs)
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    path = CASES / "datasheet_values.csv"
    return {spec.name: datasheet.judge(spec, values[spec.name], pending, path) for spec in configuration.specs}


def limit(minimum=None, maximum=None):
    return datasheet.Spec("frolt", "row", "bench.figure", "mV", "", ["tt"], minimum, maximum)


def values(*numbers):
    return [datasheet.Value(f"tt sample {index}", "tt", number, "schematic")
            for index, number in enumerate(numbers, start=1)]


# Margins

@pytest.mark.parametrize("minimum, maximum, value, expected", [
    (None, 30, 1.5, 0.95),
    (None, 250, 344.7, -0.3788),
    (3, None, 5.34, 0.78),
    (50, None, 45, -0.1),
    (-0.4, 0.4, 0.3, 0.25),
    (-0.4, 0.4, -0.3, 0.25),
    (-0.4, 0.4, -0.5, -0.25),
    (None, -10, -50, 4.0),
    (-20, None, -25, -0.25),
])
def test_margin(minimum, maximum, value, expected):
    print(f"limits {minimum} to {maximum}, figure {value}")
    assert datasheet.margin(limit(minimum, maximum), value) == pytest.approx(expected, abs=1e-4)


def test_margin_against_zero_limit():
    assert datasheet.margin(limit(maximum=0), 0.0) is None
    assert datasheet.margin(limit(minimum=0), 1.0) is None


@pytest.mark.parametrize("minimum, maximum, low, high, worst, best", [
    (None, 30, 4.5, 1.5, 4.5, 1.5),
    (3, None, 5.34, 8.46, 5.34, 8.46),
    (-50, 50, -30.0, 20.0, -30.0, 20.0),
    (-50, 50, 35.0, -10.0, 35.0, -10.0),
    (None, 0, 2.0, 0.0, 2.0, 0.0),
])
def test_worst_and_best_in_both_orders(minimum, maximum, low, high, worst, best):
    spec = limit(minimum, maximum)
    for order in ((low, high), (high, low)):
        print(f"limits {minimum} to {maximum}, figures {order}")
        assert datasheet.worst(spec, values(*order)).value == worst
        assert datasheet.best(spec, values(*order)).value == best


# Reading

def test_read_values(configuration):
    found = datasheet.read_values(CASES / "datasheet_values.csv", configuration.specs)
    assert [value.corner for value in found["error"]] == ["tt", "ss_hot", "ff_hot"]
    assert [value.value for value in found["gain"]] == [0.25, -0.34, 0.3]
    assert len(found["offset_mismatch"]) == 3
    assert found["noise"][0].where == "tt temp=85"
    assert found["resistance"][0].netlist == "layout"
    assert found["sndr"] == []


def test_read_pending(specs):
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    assert len(pending) == 5
    assert datasheet.pending_reason(pending, specs["noise"]).startswith("344.7 uV at tt")
    assert datasheet.pending_reason(pending, specs["sequencer_bench"]) == "the sequencer flow is not built yet"
    assert datasheet.pending_reason(pending, specs["route"]) is None
    assert datasheet.pending_reason(pending, specs["gain"]) is None


def test_read_transfer_log():
    conversions = datasheet.read_transfer_log(CASES / "datasheet_transfer_post.log")
    assert conversions == [(0.37, -1, 0.389742, -0.1289), (0.690001, 0, 0.631932, 0.9652),
                           (1.130001, 1, 1.11327, 1.6337)]


def test_read_spectrum():
    frequency, power = datasheet.read_spectrum(CASES / "datasheet_spectrum.dat")
    assert len(frequency) == 9
    assert frequency[2] == 2.5e6
    assert max(power) == power[2] == -1.0


# States

def test_rows(rows):
    assert rows["error"].state == "met"
    assert rows["error"].worst.where == "ss_hot"
    assert rows["gain"].worst.value == -0.34
    assert rows["gain"].best.value == 0.25
    assert rows["offset_mismatch"].worst.where == "tt sample 2"
    assert rows["resistance"].source == "extraction"
    assert rows["error"].source == "schematic"
    assert rows["sequencer_bench"].source == "Icarus"
    assert rows["sndr"].source == "model"
    assert rows["route"].source == "OpenROAD flow"


def test_rows_not_met(rows):
    assert (rows["noise"].state, rows["noise"].met) == ("pending", False)
    assert rows["noise"].reason.startswith("344.7 uV at tt")
    assert (rows["sndr"].state, rows["sndr"].worst) == ("pending", None)
    assert rows["sndr"].reason == "the pipeline model is not built yet"
    assert (rows["route"].state, rows["route"].reason) == ("not measured", "not on the pending list")
    assert rows["current_stretch"].state == "stretch, missed"


def test_row_measured_at_some_corners(configuration, specs):
    found = datasheet.read_values(CASES / "datasheet_values.csv", configuration.specs)
    partial = [value for value in found["error"] if value.corner != "ff_hot"]
    row = datasheet.judge(specs["error"], partial, [], CASES / "datasheet_values.csv")
    assert not row.met
    assert row.missing == ["ff_hot"]
    assert row.state == "missed"
    assert "not measured at ff_hot" in row.reason


def test_tables(rows):
    table = datasheet.specification_table(list(rows.values()), ["tt", "ss_hot", "ff_hot"])
    lines = {line.split(" | ")[0]: line for line in table.splitlines()}
    assert "| ±0.4 % | +0.25 | −0.34 | +0.3 | −0.34 (ss_hot) | 15 % |" in lines["| Residue gain error (`transfer`)"]
    assert "| ≥ 50 dB | not measured |" in lines["| 9-bit pipeline SNDR (`pipeline`)"]
    not_met = datasheet.not_met_table(list(rows.values()))
    assert "| pending | 344.7 (tt temp=85) | 344.7 uV at tt" in not_met
    assert "Residue gain error" not in not_met


# Failures

GOOD = (CASES / "datasheet_values.csv").read_text()


@pytest.mark.parametrize("name, text, message", [
    ("short line", GOOD.replace("error,tt,1.5,mV,schematic", "error,tt,1.5,mV"), "garbled"),
    ("not a number", GOOD.replace("error,tt,1.5,", "error,tt,1.5x,"), "not a number"),
    ("not finite", GOOD.replace("error,tt,1.5,", "error,tt,nan,"), "not finite"),
    ("unknown row", GOOD + "bandwidth,tt,1.0,MHz,schematic\n", "unknown row"),
    ("unknown corner", GOOD.replace("error,tt,", "error,ss_cold,"), "not judged at ss_cold"),
    ("wrong unit", GOOD.replace("error,tt,1.5,mV", "error,tt,1.5,V"), "unit"),
    ("repeated", GOOD + "error,tt,1.5,mV,schematic\n", "repeated"),
    ("sample out of range", GOOD.replace("tt sample 3", "tt sample 4"), "samples"),
    ("missing condition", GOOD.replace("tt temp=85", "tt"), "conditions"),
    ("header", GOOD.replace("row,where,value,unit,netlist", "row,where,value"), "header"),
    ("empty", "", "empty"),
])
def test_garbled_values_fail(configuration, tmp_path, name, text, message):
    print(f"values.csv with {name}")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path, configuration.specs)


def test_unknown_netlist_fails(configuration, specs, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(GOOD.replace("resistance,tt,8.46,Mohm,layout", "resistance,tt,8.46,Mohm,guess"))
    found = datasheet.read_values(path, configuration.specs)
    with pytest.raises(datasheet.DatasheetError, match="netlist 'guess'"):
        datasheet.judge(specs["resistance"], found["resistance"], [], path)


def test_missing_inputs_fail(configuration, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", configuration.specs)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_pending(tmp_path / "pending")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_transfer_log(tmp_path / "post.log")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_spectrum(tmp_path / "spectrum.dat")


def test_garbled_pending_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text((CASES / "datasheet_pending").read_text() + "frolt:spec:gain\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.read_pending(path)


@pytest.mark.parametrize("old, new", [
    ("# 6 0.690001 0 0.631932 +0.9652", "# 6 0.690001 0 0.631932"),
    ("# 6 0.690001 0 0.631932 +0.9652", "# 6 0.690001 2 0.631932 +0.9652"),
    ("# 6 0.690001 0 0.631932 +0.9652", "# 6 0.69O001 0 0.631932 +0.9652"),
    ("# k vin_v D vres_v error_mv\n", ""),
])
def test_garbled_transfer_log_fails(tmp_path, old, new):
    path = tmp_path / "post.log"
    path.write_text((CASES / "datasheet_transfer_post.log").read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_transfer_log(path)


@pytest.mark.parametrize("old, new", [
    ("2.500000e+06 -1.0000", "2.500000e+06"),
    ("2.500000e+06 -1.0000", "2.500000e+06 -1.0O00"),
    ("2.500000e+06 -1.0000", "1.000000e+06 -1.0000"),
])
def test_garbled_spectrum_fails(tmp_path, old, new):
    path = tmp_path / "spectrum.dat"
    path.write_text((CASES / "datasheet_spectrum.dat").read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_spectrum(path)


def test_script_writes_nothing_on_failure(tmp_path):
    signoff = tmp_path / "signoff"
    (signoff / "frolt" / "spec").mkdir(parents=True)
    out = tmp_path / "out"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--signoff", str(signoff), "--run", "test", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "FAIL" in result.stderr and "values.csv is missing" in result.stderr
    assert not out.exists()


def test_script_needs_a_run_label(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--signoff", str(tmp_path), "--run", " ", "--out", str(tmp_path / "out")],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode != 0
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, message", [
    ("# Stage\n<!-- datasheet: run -->\n<!-- datasheet: specification -->\n", "lacks the markers not met"),
    ("<!-- datasheet: run -->\n<!-- datasheet: run -->\n<!-- datasheet: specification -->\n"
     "<!-- datasheet: not met -->\n", "repeated"),
    ("<!-- datasheet: run -->\n<!-- datasheet: specification -->\n<!-- datasheet: not met -->\n"
     "<!-- datasheet: noise -->\n", "unknown marker"),
])
def test_template_markers_fail(tmp_path, text, message):
    path = tmp_path / "template.md"
    path.write_text(text)
    blocks = {"run": "run", "specification": "table", "not met": "table"}
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.fill_template(path, blocks)


def test_template_markers_filled(tmp_path):
    path = tmp_path / "template.md"
    path.write_text("# Stage\n\n<!-- datasheet: run -->\n\n<!-- datasheet: specification -->\n"
                    "<!-- datasheet: not met -->\n")
    text = datasheet.fill_template(path, {"run": "From run A.", "specification": "| a |", "not met": "| b |"})
    assert text == "# Stage\n\nFrom run A.\n\n| a |\n| b |\n"
