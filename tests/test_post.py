"""Post script figures and failures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def post(bench, folder, *options, vdd="1.8", unset=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    for name in unset:
        environment.pop(name, None)
    result = subprocess.run(
        [sys.executable, "-m", "frolt.post", bench, *options],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return result, figures


def assert_fails(result, figures):
    assert result.returncode != 0
    assert figures == {}
    assert result.stderr.strip()
    assert " = " not in result.stderr


# Figures

def test_transfer(stage, inputs):
    timeline = stage(inputs["transfer"], gain=1.99, offset=0.02, dac_error=3e-3, level_step=-4e-3)
    result, figures = post("transfer", timeline.path.parent)
    assert result.returncode == 0, result.stderr
    assert figures["gain_error_pct"] == pytest.approx(-0.5, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["dac_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["level_step_mv"] == pytest.approx(-4.0, abs=0.01)
    assert set(figures) == {"conversion_error_mv", "gain_error_pct", "dac_error_mv", "level_step_mv", "offset_mv"}

    # Check one datasheet row per measured conversion
    rows = [line.split() for line in result.stdout.splitlines() if re.match(r"^# \d", line)]
    assert [int(row[1]) for row in rows] == list(range(2, len(inputs["transfer"])))
    errors = [abs(float(row[5])) for row in rows]
    assert figures["conversion_error_mv"] == pytest.approx(max(errors), abs=1e-3)


def test_transfer_warmup_option(stage, inputs):
    timeline = stage(inputs["transfer"])
    result, figures = post("transfer", timeline.path.parent, "--warmup", "0")
    assert result.returncode == 0, result.stderr
    assert figures["conversion_error_mv"] == pytest.approx(200.0, abs=1e-3)
    result, figures = post("transfer", timeline.path.parent)
    assert figures["conversion_error_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_offset(stage, inputs, offset):
    timeline = stage(inputs["offset"], gain=1.99, offset=offset)
    result, figures = post("offset", timeline.path.parent)
    assert result.returncode == 0, result.stderr
    assert figures == {"offset_mv": pytest.approx(offset * 1e3, abs=0.01)}


def test_wakeup(stage, inputs):
    faults = {0: {"shift": 2e-3}, 1: {"shift": 1e-3}}
    timeline = stage(inputs["wakeup"], faults=faults, release=1e-6)
    result, figures = post("wakeup", timeline.path.parent)
    assert result.returncode == 0, result.stderr
    expected = (timeline.residue_times[2] - timeline.release) * 1e9
    assert figures == {"wake_ns": pytest.approx(expected, abs=1e-5), "wake_ns_1": pytest.approx(expected, abs=1e-5)}
    assert expected == pytest.approx(195.0, abs=0.1)


def test_power(power_file):
    path, expected, *_ = power_file()
    result, figures = post("power", path.parent)
    assert result.returncode == 0, result.stderr
    assert figures == {"power_mw": pytest.approx(expected * 1e3, abs=1e-5)}


def test_powerdown_open_iref_path(tmp_path):
    shutil.copy(CASES / "powerdown_iref_open.dat", tmp_path / "powerdown.dat")
    result, figures = post("powerdown", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({
        "current_ua": 40.1,
        "i_vdd_ua": 20.0,
        "i_iref_ua": -20.0,
        "i_vrefp_ua": 0.05,
        "i_vrefn_ua": -0.05,
        "i_vcm_ua": 0.0,
        "i_vct_ua": 0.0,
    }, abs=1e-5)


# Failures

def cut_last_row(path):
    path.write_text(path.read_text()[:-30])


def drop_last_value(path):
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def spoil_value(path):
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def empty(path):
    path.write_text("")


def remove(path):
    path.unlink()


@pytest.mark.parametrize("damage", [cut_last_row, drop_last_value, spoil_value, empty, remove],
                         ids=lambda damage: damage.__name__)
@pytest.mark.parametrize("bench", ["transfer", "offset"])
def test_damaged_stage_file(stage, inputs, bench, damage):
    timeline = stage(inputs[bench])
    damage(timeline.path)
    assert_fails(*post(bench, timeline.path.parent))


def test_missing_column(stage, inputs):
    timeline = stage(inputs["transfer"], drop=("load_vx",))
    result, figures = post("transfer", timeline.path.parent)
    assert_fails(result, figures)
    assert "load_vx" in result.stderr


@pytest.mark.parametrize("damage", [cut_last_row, spoil_value, empty], ids=lambda damage: damage.__name__)
def test_damaged_power_file(power_file, damage):
    path, *_ = power_file()
    damage(path)
    assert_fails(*post("power", path.parent))


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_environment(stage, inputs, variable):
    timeline = stage(inputs["transfer"])
    result, figures = post("transfer", timeline.path.parent, unset=(variable,))
    assert_fails(result, figures)
    assert variable in result.stderr


def test_garbled_supply(stage, inputs):
    timeline = stage(inputs["transfer"])
    assert_fails(*post("transfer", timeline.path.parent, vdd="1.8V"))


def test_failing_conversion(stage, inputs):
    timeline = stage(inputs["transfer"], faults={8: {"ramp_stuck": True}})
    result, figures = post("transfer", timeline.path.parent)
    assert_fails(result, figures)
    assert "ramp" in result.stderr
    assert result.stdout == ""


def test_wakeup_without_pd(stage, inputs):
    timeline = stage(inputs["wakeup"])
    assert_fails(*post("wakeup", timeline.path.parent))


def test_unknown_bench(tmp_path):
    assert_fails(*post("noise", tmp_path))
