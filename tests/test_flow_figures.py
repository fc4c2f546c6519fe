"""Sequencer flow figures from known reports."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NAMES = ("setup_slack_ns", "hold_slack_ns", "route_violations")


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(CASES, folder)
    return folder


def read_figures(folder):
    result = subprocess.run(
        [sys.executable, "flow/flow_figures.py", "--logs", str(folder), "--reports", str(folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line}"
        figures[match[1]] = match[2]
    return result, figures


def edit_json(path, **changes):
    metrics = json.loads(path.read_text())
    metrics.update(changes)
    path.write_text(json.dumps(metrics))


def assert_only(result, figures, missing):
    assert result.returncode != 0
    assert set(figures) == set(NAMES) - set(missing)
    for name in missing:
        assert f"no {name}:" in result.stderr


# Known answers

def test_reads_known_figures(run_folder):
    result, figures = read_figures(run_folder)
    assert result.returncode == 0, result.stderr
    assert figures == {
        "setup_slack_ns": "-0.2500",
        "hold_slack_ns": "0.1250",
        "route_violations": "2",
    }


def test_setup_and_hold_keep_their_own_signs(run_folder):
    edit_json(run_folder / "6_report.json", finish__timing__setup__ws=0.031, finish__timing__hold__ws=-0.017)
    result, figures = read_figures(run_folder)
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_ns"] == "0.0310"
    assert figures["hold_slack_ns"] == "-0.0170"


def test_clean_route_counts_zero(run_folder):
    (run_folder / "5_route_drc.rpt").write_text("")
    edit_json(run_folder / "5_2_route.json", detailedroute__route__drc_errors=0)
    result, figures = read_figures(run_folder)
    assert result.returncode == 0, result.stderr
    assert figures["route_violations"] == "0"


# Missing and garbled reports

@pytest.mark.parametrize("name, missing", [
    ("6_report.json", ("setup_slack_ns", "hold_slack_ns")),
    ("6_finish.rpt", ("setup_slack_ns", "hold_slack_ns")),
    ("5_2_route.json", ("route_violations",)),
    ("5_route_drc.rpt", ("route_violations",)),
])
def test_missing_report_fails(run_folder, name, missing):
    (run_folder / name).unlink()
    assert_only(*read_figures(run_folder), missing)


def test_cut_metrics_fail(run_folder):
    path = run_folder / "6_report.json"
    path.write_text(path.read_text()[:-40])
    assert_only(*read_figures(run_folder), ("setup_slack_ns", "hold_slack_ns"))


@pytest.mark.parametrize("value", [None, "0.12", True, float("nan")])
def test_non_numeric_slack_fails(run_folder, value):
    edit_json(run_folder / "6_report.json", finish__timing__hold__ws=value)
    assert_only(*read_figures(run_folder), ("hold_slack_ns",))


def test_missing_setup_metric_fails(run_folder):
    path = run_folder / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__setup__ws"]
    path.write_text(json.dumps(metrics))
    assert_only(*read_figures(run_folder), ("setup_slack_ns",))


@pytest.mark.parametrize("corners", [("slow",), ("fast",), (), ("slow", "fast", "typical")])
def test_other_corners_fail(run_folder, corners):
    path = run_folder / "6_finish.rpt"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("Corner:")]
    kept += [f"Corner: {corner}" for corner in corners]
    path.write_text("\n".join(kept) + "\n")
    assert_only(*read_figures(run_folder), ("setup_slack_ns", "hold_slack_ns"))


@pytest.mark.parametrize("counted", [1, 3, 2.5, -2])
def test_route_count_disagreeing_with_report_fails(run_folder, counted):
    edit_json(run_folder / "5_2_route.json", detailedroute__route__drc_errors=counted)
    assert_only(*read_figures(run_folder), ("route_violations",))
