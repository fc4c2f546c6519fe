"""Noise estimate known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from frolt import noise
from frolt.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = {"a1": 8.0, "beta": 0.45, "co": 680e-15, "cs": 400e-15, "td": 1.2e-9}


def write_parameters(folder, values):
    path = folder / "noise_params.dat"
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def write_spectrum(path, frequency, density):
    rows = "".join(f" {f:.10e} {d:.10e}\n" for f, d in zip(frequency, density))
    path.write_text(" frequency onoise_spectrum\n" + rows)
    return path


def flat(level, start=1e3, stop=1e11, points=4001):
    frequency = np.logspace(math.log10(start), math.log10(stop), points)
    return frequency, np.full(points, level)


# Known answers

def test_sampling_term_counts_the_summing_node():
    print("charge of 444 fF on the summing node over 400 fF at 85 C")
    terms = noise.input_noise(PARAMETERS, flat(0.0), flat(0.0), 85.0)
    assert terms["sampling"] == pytest.approx(math.sqrt(1.380649e-23 * 358.15 * 200e-15 / 0.45) / 400e-15, rel=1e-9)
    assert terms["sampling"] == pytest.approx(117.2e-6, abs=0.1e-6)


def test_sampling_term_grows_with_the_summing_node():
    print("a lower feedback factor means more parasitic capacitance at VX")
    base = noise.input_noise(PARAMETERS, flat(0.0), flat(0.0), 85.0)
    lower = noise.input_noise(dict(PARAMETERS, beta=0.3), flat(0.0), flat(0.0), 85.0)
    assert lower["sampling"] == pytest.approx(base["sampling"] * math.sqrt(0.45 / 0.3), rel=1e-9)


def test_band_power_of_a_flat_band():
    print("flat 10 nV/rtHz from 1 MHz to 1 GHz")
    frequency = np.linspace(1e6, 1e9, 1001)
    power = noise.band_power(frequency, np.full(1001, 10e-9))
    assert power == pytest.approx((10e-9) ** 2 * (1e9 - 1e6), rel=1e-9)


@pytest.mark.parametrize("window", [0.5e-9, 2e-9])
def test_window_power_of_white_current(window):
    print(f"white current over a {window * 1e9:g} ns window")
    frequency, density = flat(10e-12)
    assert noise.window_power(frequency, density, window) == pytest.approx((10e-12) ** 2 * window / 2, rel=0.02)


def test_window_power_keeps_low_frequencies_only():
    print("noise far above 1/Td adds little")
    low = noise.window_power(*flat(10e-12, 1e3, 1e8), 1e-9)
    high = noise.window_power(*flat(10e-12, 1e10, 1e11), 1e-9)
    assert high < 0.01 * noise.window_power(*flat(10e-12), 1e-9)
    assert low == pytest.approx((10e-12) ** 2 * 1e-18 * 1e8, rel=0.01)


def test_detector_and_ramp_terms_scale():
    print("detector goes as 1/(2 beta A1), ramp as sqrt(Td)/(2 Co)")
    detector = flat(20e-9, 1e6, 1e9)
    ramp = flat(10e-12)
    base = noise.input_noise(PARAMETERS, detector, ramp, 27.0)
    halved = noise.input_noise(dict(PARAMETERS, beta=PARAMETERS["beta"] / 2), detector, ramp, 27.0)
    longer = noise.input_noise(dict(PARAMETERS, td=PARAMETERS["td"] * 2), detector, ramp, 27.0)
    expected = math.sqrt(noise.band_power(*detector)) / PARAMETERS["a1"] / (2 * PARAMETERS["beta"])
    assert base["detector"] == pytest.approx(expected, rel=1e-9)
    assert halved["detector"] == pytest.approx(2 * base["detector"], rel=1e-9)
    assert longer["ramp"] == pytest.approx(math.sqrt(2) * base["ramp"], rel=0.02)
    assert base["ramp"] == pytest.approx(math.sqrt((10e-12) ** 2 * 1.2e-9 / 2) / 680e-15 / 2, rel=0.02)
    total = math.sqrt(base["sampling"] ** 2 + base["detector"] ** 2 + base["ramp"] ** 2)
    assert base["total"] == pytest.approx(total, rel=1e-12)


# Garbled inputs

def test_missing_parameter_raises(tmp_path):
    print("a parameter left out")
    values = dict(PARAMETERS)
    del values["td"]
    with pytest.raises(MeasureError, match="td"):
        noise.read_parameters(write_parameters(tmp_path, values))


@pytest.mark.parametrize("text", ["a1 eight\n", "a1 8 9\n", "td -1e-9\n", "co 0\n", "beta nan\n"])
def test_bad_parameter_raises(tmp_path, text):
    print(f"garbled parameter line {text.strip()!r}")
    path = write_parameters(tmp_path, PARAMETERS)
    path.write_text(path.read_text() + text)
    with pytest.raises(MeasureError):
        noise.read_parameters(path)


def test_missing_files_raise(tmp_path):
    print("missing files")
    with pytest.raises(MeasureError):
        noise.read_parameters(tmp_path / "noise_params.dat")
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "noise_ramp.dat")


@pytest.mark.parametrize("case", ["header", "falling", "negative", "short", "text"])
def test_bad_spectrum_raises(tmp_path, case):
    print(f"spectrum with a bad {case}")
    frequency, density = flat(1e-12, points=50)
    path = write_spectrum(tmp_path / "noise_ramp.dat", frequency, density)
    text = path.read_text()
    if case == "header":
        text = text.replace("onoise_spectrum", "inoise_spectrum")
    elif case == "falling":
        lines = text.splitlines()
        lines[5], lines[6] = lines[6], lines[5]
        text = "\n".join(lines) + "\n"
    elif case == "negative":
        text = text.replace("1.0000000000e-12", "-1.0000000000e-12", 1)
    elif case == "short":
        text = "\n".join(text.splitlines()[:5]) + "\n"
    else:
        text = text.replace("1.0000000000e-12", "x", 1)
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)


def test_post_needs_a_temperature(tmp_path):
    print("noise post without SIGNOFF_TEMP")
    write_parameters(tmp_path, PARAMETERS)
    write_spectrum(tmp_path / "noise_detector.dat", *flat(20e-9, 1e6, 1e9, 200))
    write_spectrum(tmp_path / "noise_ramp.dat", *flat(10e-12, points=200))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    environment.pop("SIGNOFF_TEMP", None)
    command = [sys.executable, "-m", "frolt.post", "noise"]
    missing = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert missing.returncode != 0 and "=" not in missing.stdout
    environment["SIGNOFF_TEMP"] = "85"
    good = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stderr
    assert "input_noise_uv = " in good.stdout
