"""Bootstrap device stress."""

from pathlib import Path

import numpy as np
import pytest

from conftest import write_columns
from frolt import stress
from frolt.measure import MeasureError, Trace

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "boot_network.spice"
CONNECTIONS = ("vdd", "0", "vin", "b1", "phi1")


def write_boot(path, peaks):
    """Steady levels with one triangular peak a device terminal, at 10 ns apart."""
    grid = np.linspace(0, 100e-9, 2001)
    columns = {
        "vdd": np.full_like(grid, 1.8),
        "vin": np.full_like(grid, 0.75),
        "b1": np.full_like(grid, 0.75),
        "phi1": np.zeros_like(grid),
        "x.top_in": np.full_like(grid, 1.8),
        "x.bottom_in": np.zeros_like(grid),
        "x.gate_in": np.zeros_like(grid),
    }
    for k, (name, height) in enumerate(peaks):
        centre = (k + 1) * 10e-9
        columns[name] = columns[name] + height * np.clip(1 - np.abs(grid - centre) / 0.5e-9, 0, None)
    return write_columns(path, grid, columns)


def figures(path):
    ports, devices = stress.read_devices(NETLIST)
    column = stress.node_columns(ports, CONNECTIONS, "x")
    needed = sorted({column(node) for _, terminals, _ in devices for node in terminals} - set(stress.GROUND))
    trace = Trace(path, needed)
    return stress.largest_stress(trace, devices, column), stress.largest_stress(trace, devices, column, bulk=True)


def test_devices_from_the_netlist():
    ports, devices = stress.read_devices(NETLIST)
    assert ports == ["vdd", "vss", "vin", "b1", "phi1"]
    assert devices == [
        ("XCBI", ["top_in", "bottom_in"], "sky130_fd_pr__cap_mim_m3_1"),
        ("XBCI", ["top_in", "gate_in", "vdd", "top_in"], "sky130_fd_pr__pfet_g5v0d10v5"),
        ("XS1", ["vin", "gate_in", "b1", "vss"], "sky130_fd_pr__nfet_01v8_lvt"),
    ]


def test_known_peaks(tmp_path):
    # The gate of the keeper rises 0.3 V over VDD, then the top plate 0.45 V over it
    path = write_boot(tmp_path / "boot.dat", [("x.gate_in", -0.3), ("x.top_in", 0.45)])
    worst, junctions = figures(path)
    assert worst["XBCI"] == pytest.approx(2.25, abs=1e-6)
    assert worst["XCBI"] == pytest.approx(2.25, abs=1e-6)
    assert worst["XS1"] == pytest.approx(1.05, abs=1e-6)
    assert junctions["XS1"] == pytest.approx(0.75, abs=1e-6)


def test_worst_in_either_order(tmp_path):
    # A larger later peak wins, and so does a larger earlier one
    later = figures(write_boot(tmp_path / "later.dat", [("x.gate_in", 0.2), ("x.gate_in", 2.6)]))[0]
    earlier = figures(write_boot(tmp_path / "earlier.dat", [("x.gate_in", 2.6), ("x.gate_in", 0.2)]))[0]
    assert later["XS1"] == earlier["XS1"] == pytest.approx(1.85, abs=1e-6)


def test_missing_node(tmp_path):
    path = write_boot(tmp_path / "boot.dat", [])
    text = path.read_text().replace("x.gate_in", "x.gate_xx")
    path.write_text(text)
    with pytest.raises(MeasureError, match="no column"):
        figures(path)


def test_missing_subcircuit(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n.subckt other A B\n.ends\n")
    with pytest.raises(MeasureError, match="no subcircuit"):
        stress.read_devices(netlist)


def test_garbled_device(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt frolt_sampling_network A\nXBCI TOP sky130_fd_pr__pfet_01v8 w=1\n.ends\n")
    with pytest.raises(MeasureError, match="terminals"):
        stress.read_devices(netlist)


def test_thick_oxide_devices_apart(tmp_path):
    path = write_boot(tmp_path / "boot.dat", [("x.top_in", 0.45)])
    worst, _, thick = stress.boot_stress(path, NETLIST, CONNECTIONS, "x")
    assert thick == {"XBCI"}
    assert worst["XBCI"] == pytest.approx(2.25, abs=1e-6)
